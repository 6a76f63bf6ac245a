* Full-scale code step in the high range, up and down
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VCODE vcode 0 PWL(0 0 5u 0 5.001u 63 20u 63 20.001u 0)
VRANGE vrange 0 DC 1

.control
set wr_singlescale
set wr_vecnames
save i(vstack)
tran 5n 35u
let istack = i(vstack)
wrdata settling.txt istack
echo "5e-6 2e-5 1" > edges.txt
echo "2e-5 3.5e-5 0" >> edges.txt
.endc
.end
