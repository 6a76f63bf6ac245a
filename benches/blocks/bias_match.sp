bias_mirrors sink currents for mismatch runs

* SUPPLIES
vddsrc vddfeed 0 {vdd}
rdd vddfeed vddl 0.5
ldd vddl vdda 1n
vpasrc vpafeed 0 {vpa}
rpa vpafeed vpal 0.5
lpa vpal vpa 1n

* REFERENCE AND LOADS
iab 0 ab 8u
vls ls 0 0.6
vbuf buf 0 {vpa-1.2}
vpc pc 0 {vpa-1.5}
vgd gd 0 {vpa/2}
vfl fl 0 {vpa-1}

xdut ab ls buf pc gd fl vdda vpa 0 bias_mirrors

.control
set noaskquit
op
let ils = -i(vls) * 1e6
let ibuf = -i(vbuf) * 1e6
let ipc = -i(vpc) * 1e6
let igd = -i(vgd) * 1e6
let ifl = -i(vfl) * 1e6
echo "ils_ua = $&ils"
echo "ibuf_ua = $&ibuf"
echo "ipc_ua = $&ipc"
echo "igd_ua = $&igd"
echo "ifl_ua = $&ifl"
.endc
.end
