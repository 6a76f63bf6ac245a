* RF drive at the input gate at 2.4 GHz, with and without the bias network
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VCODE vcode 0 DC 63
VRANGE vrange 0 DC 1

* BARE STACK
* A second stack takes the same gate voltages through 1 H, which is open at 2.4 GHz,
* so it sees no bias network.
LB1 vg1 vg1b 1
LB2 vg2 vg2b 1
LB3 vg3 vg3b 1
XPB vpa_stack vg1b vg2b vg3b rfinb rfoutb 0 pa_stack
RRFINB rfb_s rfinb 50
VRFB rfb_s 0 DC 0 AC 1
RRFOUTB rfoutb 0 50

.control
alter vrf acmag = 1
ac lin 1 2.4g 2.4g
let loss = real(db(v(vg1b)) - db(v(vg1)))
let drive = real(db(v(vg1)))
echo "gate_drive_db = $&drive"
echo "loss_db = $&loss"
.endc
.end
