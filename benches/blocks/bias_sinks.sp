bias_mirrors sink currents over their drain ranges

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
echo "ab_v = $&v(ab)"
echo "vcb_v = $&v(xdut.vcb)"
echo "main_vds_v = $&v(xdut.nab)"
echo "ils_main_vds_v = $&v(xdut.nls)"
echo "bottom_vds_v = $&v(xdut.nb)"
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
let vpav = v(vpafeed)
set vpav = "$&vpav"
let bias = -i(vddsrc) * 1e6
echo "vdda_ua = $&bias"

* ILS OVER 0.3 TO 0.95 V
dc vls 0.3 0.95 0.01
let i = -i(vls)
let err = vecmax(abs(i / 20u - 1)) * 100
let gout = (i[length(i) - 1] - i[0]) / 0.65 / 20u * 100
echo "ils_err_max_pct = $&err"
echo "ils_gout_pct_per_v = $&gout"

* IBUF, IPC AND IFL OVER 0.3 V EITHER SIDE
let lo = $vpav - 1.5
let hi = $vpav - 0.9
dc vbuf $&lo $&hi 0.01
let i = -i(vbuf)
let err = vecmax(abs(i / 5u - 1)) * 100
echo "ibuf_err_max_pct = $&err"
let lo = $vpav - 1.8
let hi = $vpav - 1.2
dc vpc $&lo $&hi 0.01
let i = -i(vpc)
let err = vecmax(abs(i / 16u - 1)) * 100
echo "ipc_err_max_pct = $&err"
let lo = $vpav - 1.3
let hi = $vpav - 0.7
dc vfl $&lo $&hi 0.01
let i = -i(vfl)
let err = vecmax(abs(i / 0.5u - 1)) * 100
echo "ifl_err_max_pct = $&err"

* IGD FROM 0.5 V TO VPA
dc vgd 0.5 $vpav 0.02
let i = -i(vgd)
let err = vecmax(abs(i / 8u - 1)) * 100
echo "igd_err_max_pct = $&err"
.endc
.end
