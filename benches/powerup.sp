* Power-up stress: both supply orders with 1 us and 1 ms ramps, VDDA absent, IREF open
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

.param tdd = 1.2m tpa = 0.1m ramp = 1m ddon = 1 ref = 10u top = {vpa}

* SUPPLY RAMPS
* Each supply ramps as a raised cosine, so its slope never steps. A linear ramp's corner steps the
* charging current in the 1 nH feed and rings the pin 5 to 10 uV above the supply, which at ff_hot
* is already the 1.8 V devices' limit.
BVDDA vdda_s 0 V = {ddon*vdd} * (time < {tdd} ? 0 : time > {tdd+ramp} ? 1 : 0.5 - 0.5*cos(pi*(time - {tdd})/{ramp}))
BVPA vpa_s 0 V = {top} * (time < {tpa} ? 0 : time > {tpa+ramp} ? 1 : 0.5 - 0.5*cos(pi*(time - {tpa})/{ramp}))
IREF_SRC iref 0 PWL(0 0 {tdd} 0 {tdd+ramp} {ref})
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VCODE vcode 0 DC 63
VRANGE vrange 0 DC 1

* Trapezoidal integration rings point to point by a few microvolts on the decoder's stacked
* nodes at the end of a ramp; gear does not.
.options method=gear

.control
echo "" > cases.txt

* VPA FIRST, 1 MS RAMPS
tran 1u 2.4m
write vpa_first.raw
echo "vpa_first 1" >> cases.txt
destroy all

* VDDA ABSENT
alterparam ddon = 0
alterparam tpa = 1u
alterparam ramp = 2u
reset
tran 10n 30u
write vdda_absent.raw
echo "vdda_absent 1" >> cases.txt
destroy all

* IREF OPEN, VDDA FIRST
alterparam ddon = 1
alterparam ref = 0
alterparam tdd = 1u
alterparam tpa = 6u
reset
tran 10n 30u
write iref_open.raw
echo "iref_open 1" >> cases.txt
destroy all

* VPA AT 3.6 V IN EVERY CORNER
* The corners tie the slow devices to the low PA supply, so these cases set VPA themselves. IREF is
* alive and the range mirror's input side carries high-range full scale before VPA starts.
alterparam top = 3.6
alterparam ref = 10u
alterparam ramp = 1u
alterparam tpa = 12u
reset
tran 10n 40u
write vdda_first_fast.raw
echo "vdda_first_fast 1" >> cases.txt
destroy all

alterparam tdd = 0.1m
alterparam tpa = 1.2m
alterparam ramp = 1m
reset
tran 1u 2.4m
write vdda_first_slow.raw
echo "vdda_first_slow 1" >> cases.txt
destroy all

alterparam tdd = 12u
alterparam tpa = 1u
alterparam ramp = 1u
reset
tran 10n 40u
write vpa_first_fast.raw
echo "vpa_first_fast 1" >> cases.txt
.endc
.end
