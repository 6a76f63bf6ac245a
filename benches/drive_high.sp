* Input gate bias under a 2.4 GHz drive of +3 dBm available, high range full scale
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
save v(vg1)

* TONE
* 0.8934 V of source EMF into the rig's 50 Ohm is +3 dBm available. It starts at 10 ns, after the
* undriven gate is read from the operating point onward.
alter @vrf[sin] = [ 0 0.8934 2.4e9 10e-9 ]

* The step is a fortieth of the RF period. At a twentieth, the integration's charge error on the
* stack's gate ran through Riso and added up to 6 mV to the average of VG1 at ss_cold.
tran 10p 1.2u 0 10p

* GATE AVERAGES
meas tran idle avg v(vg1) from=0 to=10n
meas tran driven avg v(vg1) from=1.1u to=1.2u
let change = 1000*(driven - idle)
let shift = abs(change)
echo "vg1_change_mv = $&change"
echo "vg1_shift_mv = $&shift"
.endc
.end
