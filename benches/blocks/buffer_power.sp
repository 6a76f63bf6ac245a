buffer power-up

* LOAD
.subckt buffer_load out vg1 vpa vss
xlad1 vpa lad1 vss sky130_fd_pr__res_high_po w=1.41 l=141
xlad2 lad1 lad2 vss sky130_fd_pr__res_high_po w=1.41 l=141
xlad3 lad2 lad3 vss sky130_fd_pr__res_high_po w=1.41 l=141
xlad4 lad3 out vss sky130_fd_pr__res_high_po w=1.41 l=141
xrf out vf vss sky130_fd_pr__res_high_po w=1.41 l=156
xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=66.9 l=66.9
xriso vf vg1 vss sky130_fd_pr__res_high_po w=1.41 l=87
xcgate vg1 vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcrf vg1 rfc sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrrf rfc vss vss sky130_fd_pr__res_high_po w=10 l=0.2
.ends

* BIAS SINK
* Thick mirror like the one in bias_mirrors, so the pin is never pulled below VSS.
.subckt buffer_sink ibias vdda vss on=0
iref vdda ref pwl(0 0 {on} 0 {on+10n} 5u)
xref ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout ibias ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

vdda vdda 0 {vdd}

* IBIAS ARRIVES AT 2 US
* The guard holds OUT at VSS until IBIAS is alive.
vsupa supa 0 {vpa}
rsupa supa mida 0.5
lsupa mida vpaa 1n
vguard guard 0 pwl(0 3.3 2u 3.3 2.01u 0)
.subckt buffer_wake vpa vdda guard vss level=0.5
vinp inp vss {level}
vpin vpa vpin 0
vout outpin out 0
xdut inp out outpin bias vpin vss buffer
xsink bias vdda vss buffer_sink on=2u
xguard out guard vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload out vg1 vpa vss buffer_load
.ends
xwa vpaa vdda guard 0 buffer_wake level=0.3
xwb vpaa vdda guard 0 buffer_wake level=0.95
xwz vpaa vdda guard 0 buffer_wake level=0

* VPA RAMP WITH IBIAS ALIVE
vsupr supr 0 pwl(0 0 0.5u 0 2.5u 3.6)
rsupr supr midr 0.5
lsupr midr vpar 1n
.subckt buffer_ramp vpa vdda vss level=0.5
vinp inp vss {level}
vpin vpa vpin 0
xdut inp out out bias vpin vss buffer
xsink bias vdda vss buffer_sink on=0
xload out vg1 vpa vss buffer_load
.ends
xra vpar vdda 0 buffer_ramp level=0.3
xrb vpar vdda 0 buffer_ramp level=0.95

.control
save v(xwa.out) v(xwb.out) v(xra.out) v(xrb.out) i(v.xwa.vpin) i(v.xwb.vpin) i(v.xwa.vout) i(v.xwb.vout) i(v.xwz.vpin) i(v.xwz.vout) i(v.xra.vpin) i(v.xrb.vpin) v(vpar)
tran 2n 8u

* NO BIAS
meas tran idle_a find i(v.xwa.vpin) at=1.9u
meas tran idle_b find i(v.xwb.vpin) at=1.9u
meas tran idle_z find i(v.xwz.vpin) at=1.9u
meas tran push_a max i(v.xwa.vout) from=0.1u to=1.99u
meas tran push_b max i(v.xwb.vout) from=0.1u to=1.99u
meas tran push_z max i(v.xwz.vout) from=0.1u to=1.99u
let idle_ua = 1e6*max(max(abs(idle_a), abs(idle_b)), abs(idle_z))
let push_ua = 1e6*max(max(push_a, push_b), push_z)
echo "idle_supply_ua = $&idle_ua"
echo "idle_out_source_ua = $&push_ua"

* WAKE, SETTLED WITHIN 1%
let err_a = abs(v(xwa.out) - 0.3)
let err_b = abs(v(xwb.out) - 0.95)
meas tran wake_a when err_a=0.003 cross=last from=2u to=7.9u
meas tran wake_b when err_b=0.0095 cross=last from=2u to=7.9u
meas tran peak_wa max v(xwa.out) from=2u to=7.9u
meas tran peak_wb max v(xwb.out) from=2u to=7.9u
let wake_us = 1e6*(max(wake_a, wake_b) - 2e-6)
let wake_over_mv = 1000*max(peak_wa - 0.3, peak_wb - 0.95)
echo "wake_settle_us = $&wake_us"
echo "wake_overshoot_mv = $&wake_over_mv"

* RAMP
meas tran fin_a find v(xra.out) at=7.9u
meas tran fin_b find v(xrb.out) at=7.9u
meas tran peak_ra max v(xra.out) from=0 to=7.9u
meas tran peak_rb max v(xrb.out) from=0 to=7.9u
meas tran isup_ra find i(v.xra.vpin) at=7.9u
let ramp_over_v = max(peak_ra - fin_a, peak_rb - fin_b)
let ramp_err_mv = 1000*max(abs(fin_a - 0.3), abs(fin_b - 0.95))
let ramp_supply_ua = 1e6*abs(isup_ra)
echo "ramp_overshoot_v = $&ramp_over_v"
echo "ramp_final_error_mv = $&ramp_err_mv"
echo "ramp_supply_ua = $&ramp_supply_ua"
.endc
.end
