* Start-up from both supply orders, low range code 2 and high range code 63
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

.param tdd = 1u tpa = 6u ramp = 2u
VDDA_SRC vdda_s 0 PWL(0 0 {tdd} 0 {tdd+ramp} {vdd})
VPA_SRC vpa_s 0 PWL(0 0 {tpa} 0 {tpa+ramp} {vpa})
IREF_SRC iref 0 PWL(0 0 {tdd} 0 {tdd+ramp} 10u)
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VCODE vcode 0 DC 2
VRANGE vrange 0 DC 0

.control
set wr_singlescale
set wr_vecnames
echo "" > cases.txt

* CASES
* The later supply is up 8 us after zero; each run goes on for 30 us after it. Every node is kept,
* because the post-processing also reads the voltage across each 1.8 V device.
* 1 VDDA first, low range code 2
tran 10n 38u
let istack = i(vstack)
wrdata startup_1.txt istack
write startup_1.raw
echo "1 8e-6 3.8e-5 0" >> cases.txt

* 2 VPA first, low range code 2
alterparam tdd = 6u
alterparam tpa = 1u
reset
tran 10n 38u
let istack = i(vstack)
wrdata startup_2.txt istack
write startup_2.raw
echo "2 8e-6 3.8e-5 0" >> cases.txt

* 3 VPA first, high range code 63
alter vcode dc = 63
alter vrange dc = 1
tran 10n 38u
let istack = i(vstack)
wrdata startup_3.txt istack
write startup_3.raw
echo "3 8e-6 3.8e-5 1" >> cases.txt

* 4 VDDA first, high range code 63
alterparam tdd = 1u
alterparam tpa = 6u
reset
alter vcode dc = 63
alter vrange dc = 1
tran 10n 38u
let istack = i(vstack)
wrdata startup_4.txt istack
write startup_4.raw
echo "4 8e-6 3.8e-5 1" >> cases.txt
.endc
.end
