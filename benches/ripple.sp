* Analog-supply ripple at the input gate, full scale in both ranges
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 DC {vdd} AC 1
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias

VCODE vcode 0 DC 63
VRANGE vrange 0 DC 0

.control
set wr_singlescale
set wr_vecnames
op

* LOW RANGE
ac dec 20 1e5 1e9
wrdata ripple_0.txt v(vg1) v(vdda)

* HIGH RANGE
alter vrange dc = 1
op
ac dec 20 1e5 1e9
wrdata ripple_1.txt v(vg1) v(vdda)
.endc
.end
