dac core settling at OUT after group and full-scale switching

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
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

* CODE SEQUENCE, 2 ns EDGES
* U1 steps at 1 and 2 us, B0 at 3 and 4 us, every group at 5 and 6 us
va1 a1 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va10 a10 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va2 a2 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va3 a3 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va4 a4 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va5 a5 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va6 a6 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va7 a7 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va8 a8 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
va9 a9 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)

* LOADS
vout out 0 0.75
vab ab 0 1.0
var ar 0 1.1

* Gear integration, since the trapezoidal rule rings point to point on the 1 nH feed
.options method=gear

.control
save i(vout)
tran 1n 7u
linearize
let iout = i(vout)

* SETTLING: last time the current is off its final value by more than 1% of the step
set edge = 0
set worst = 0
foreach name u1_on u1_off b0_on b0_off full_on full_off
  let next = $edge+1
  set edge = "$&next"
  let start = $edge*1u
  let stop = start+1u
  let before = iout[start*1e9]
  let after = iout[stop*1e9]
  let error = abs(iout-after)/abs(after-before)
  let late = (error gt 0.01) and (time gt start) and (time lt stop)
  let settle = (vecmax(late*time)-start)*1e6
  echo "settle_us_$name = $&settle"
  if settle > $worst
    set worst = "$&settle"
  end
end
echo "settle_worst_us = $worst"
.endc
.end
