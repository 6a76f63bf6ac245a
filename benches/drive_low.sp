* Input gate bias under a 2.4 GHz drive of +3 dBm available, low range full scale
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice
.option klu

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VCODE vcode 0 DC 63
VRANGE vrange 0 DC 0

.control
save v(vg1) v(xdut.vb) v(xdut.xcore.vf)

* TONE
* 0.8934 V of source EMF into the rig's 50 Ohm is +3 dBm available. It starts at 10 ns, after the
* undriven gate is read from the operating point onward.
alter @vrf[sin] = [ 0 0.8934 2.4e9 10e-9 ]

* The step is a fortieth of the RF period. The integration's charge error on the stack's gate
* flows through Riso and RF as a direct current and moves VG1 by several mV at this step, but VB by
* only 0.3 mV against a 2.5 ps run, so VB is judged.
tran 10p 0.8u 0 10p

* GATE AVERAGES
* VG1 reaches DC only through Riso, RF and the buffer, so its settled average is that of VB. VB is
* judged, because the integration error shifts VG1 and VF but hardly the buffer's output.
meas tran idle avg v(xdut.vb) from=0 to=10n
meas tran driven avg v(xdut.vb) from=0.7u to=0.8u
meas tran gate_idle avg v(vg1) from=0 to=10n
meas tran gate_driven avg v(vg1) from=0.7u to=0.8u
let across = v(vg1) - v(xdut.xcore.vf)
meas tran riso_drop avg across from=0.7u to=0.8u
let change = 1000*(driven - idle)
let shift = abs(change)
let gate_change = 1000*(gate_driven - gate_idle)
let drop = 1000*riso_drop
echo "vb_change_mv = $&change"
echo "gate_shift_mv = $&shift"
echo "vg1_change_mv = $&gate_change"
echo "riso_drop_mv = $&drop"
.endc
.end
