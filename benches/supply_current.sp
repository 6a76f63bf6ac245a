* Current from both supplies with the stack excluded, high range full scale
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VCODE vcode 0 DC 63
VRANGE vrange 0 DC 1

.control
save i(vdda_src) i(vpa_src) i(vstack)
tran 10n 20u
meas tran ivdda avg i(vdda_src) from=15u to=20u
meas tran ivpa avg i(vpa_src) from=15u to=20u
meas tran istack avg i(vstack) from=15u to=20u
let bias = (-ivdda - ivpa - istack) * 1e3
let vddapart = -ivdda * 1e3
echo "vdda_ma = $&vddapart"
echo "bias_ma = $&bias"
.endc
.end
