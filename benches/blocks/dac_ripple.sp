dac core supply ripple into the full-scale current at OUT

* SUPPLY AND REFERENCE
vsup sup 0 {vdd} ac 1
rsup sup sup1 0.5
lsup sup1 vdda 1n
iref iref 0 10u
rref iref 0 10meg
cref iref 0 1p

* DUT
xarray vdda 0 iref in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 ab ar unit_array
xsw1 in1 d1 out 0 vdda 0 steer_switch
xsw2 in2 d2 out 0 vdda 0 steer_switch
xsw3 in3 d3 out 0 vdda 0 steer_switch
xsw4 in4 d4 out 0 vdda 0 steer_switch
xsw5 in5 d5 out 0 vdda 0 steer_switch
xsw6 in6 d6 out 0 vdda 0 steer_switch
xsw7 in7 d7 out 0 vdda 0 steer_switch
xsw8 in8 d8 out 0 vdda 0 steer_switch
xsw9 in9 d9 out 0 vdda 0 steer_switch
xsw10 in10 d10 out 0 vdda 0 steer_switch

* SWITCH DRIVERS
xbuf1 a1 0 0 vdda vdda d1 sky130_fd_sc_hd__buf_2
xbuf2 a2 0 0 vdda vdda d2 sky130_fd_sc_hd__buf_2
xbuf3 a3 0 0 vdda vdda d3 sky130_fd_sc_hd__buf_2
xbuf4 a4 0 0 vdda vdda d4 sky130_fd_sc_hd__buf_2
xbuf5 a5 0 0 vdda vdda d5 sky130_fd_sc_hd__buf_2
xbuf6 a6 0 0 vdda vdda d6 sky130_fd_sc_hd__buf_2
xbuf7 a7 0 0 vdda vdda d7 sky130_fd_sc_hd__buf_2
xbuf8 a8 0 0 vdda vdda d8 sky130_fd_sc_hd__buf_2
xbuf9 a9 0 0 vdda vdda d9 sky130_fd_sc_hd__buf_2
xbuf10 a10 0 0 vdda vdda d10 sky130_fd_sc_hd__buf_2
va1 a1 0 {vdd}
va2 a2 0 {vdd}
va3 a3 0 {vdd}
va4 a4 0 {vdd}
va5 a5 0 {vdd}
va6 a6 0 {vdd}
va7 a7 0 {vdd}
va8 a8 0 {vdd}
va9 a9 0 {vdd}
va10 a10 0 {vdd}

* LOADS
vout out 0 0.75
vab ab 0 1.0
var ar 0 1.1

.control
op
let full = i(vout)*1e6
echo "fs_ua = $&full"
set full = "$&full"
ac dec 20 100k 200meg

* OUT CURRENT PER VOLT OF RIPPLE AT THE VDDA PIN
* Above a few MHz this is mostly the drain junctions and overlaps between VDDA and OUT.
let ripple = abs(i(vout))/abs(v(vdda))/($full*1e-6)*100
meas ac ripple_pct_per_v_1meg find ripple at=1meg
meas ac ripple_pct_per_v_3meg find ripple at=3meg
meas ac ripple_pct_per_v_10meg find ripple at=10meg
meas ac ripple_pct_per_v_30meg find ripple at=30meg
meas ac ripple_pct_per_v_100meg find ripple at=100meg
let hertz = real(frequency)
let band = ripple*((hertz ge 0.99meg) and (hertz le 101meg))
let worst = vecmax(band)
echo "ripple_worst_pct_per_v = $&worst"

* UNIT GATE RIPPLE AGAINST VDDA, PERCENT OF THE VDDA RIPPLE
let gate = abs(v(vdda)-v(xarray.g))/abs(v(vdda))*100
meas ac gate_ripple_pct_1meg find gate at=1meg
meas ac gate_ripple_pct_10meg find gate at=10meg
meas ac gate_ripple_pct_100meg find gate at=100meg
.endc
.end
