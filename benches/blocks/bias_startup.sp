bias_mirrors start-up with the AB current ramping in over 2 us

* SUPPLIES
vddsrc vddfeed 0 {vdd}
rdd vddfeed vddl 0.5
ldd vddl vdda 1n
vpasrc vpafeed 0 {vpa}
rpa vpafeed vpal 0.5
lpa vpal vpa 1n

* REFERENCE RAMP AND LOADS
iab 0 ab pwl(0 0 0.5u 0 2.5u 8u)
vls ls 0 0.6
vbuf buf 0 {vpa-1.2}
vpc pc 0 {vpa-1.5}
rgd vpa gd 1meg
vfl fl 0 {vpa-1}

xdut ab ls buf pc gd fl vdda vpa 0 bias_mirrors

.control
set noaskquit
save i(vls) i(vbuf) i(vpc) i(vfl) v(gd)
tran 2n 6u
let ils = -i(vls)
let ibuf = -i(vbuf)
let ipc = -i(vpc)
let ifl = -i(vfl)
let els = abs(ils / 20u - 1)
let ebuf = abs(ibuf / 5u - 1)
let epc = abs(ipc / 16u - 1)
let efl = abs(ifl / 0.5u - 1)
meas tran tls when els=0.01 fall=last
meas tran tbuf when ebuf=0.01 fall=last
meas tran tpc when epc=0.01 fall=last
meas tran tfl when efl=0.01 fall=last
meas tran tgd when v(gd)=0.2 fall=last
meas tran vgd_end find v(gd) at=6u
meas tran ils_peak max ils
let ils_settle_us = (tls - 2.5u) * 1e6
let ibuf_settle_us = (tbuf - 2.5u) * 1e6
let ipc_settle_us = (tpc - 2.5u) * 1e6
let ifl_settle_us = (tfl - 2.5u) * 1e6
let igd_hold_us = (tgd - 2.5u) * 1e6
echo "ils_settle_us = $&ils_settle_us"
echo "ibuf_settle_us = $&ibuf_settle_us"
echo "ipc_settle_us = $&ipc_settle_us"
echo "ifl_settle_us = $&ifl_settle_us"
echo "igd_below_0v2_us = $&igd_hold_us"
echo "igd_node_v = $&vgd_end"
let ils_peak_ua = ils_peak * 1e6
echo "ils_peak_ua = $&ils_peak_ua"
.endc
.end
