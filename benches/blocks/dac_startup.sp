dac core start-up, full-scale current at OUT after VDDA ramps in 1 us

* SUPPLY AND REFERENCE
vsup sup 0 pwl(0 0 1u {vdd})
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
va1 a1 0 pwl(0 0 1u {vdd})
va2 a2 0 pwl(0 0 1u {vdd})
va3 a3 0 pwl(0 0 1u {vdd})
va4 a4 0 pwl(0 0 1u {vdd})
va5 a5 0 pwl(0 0 1u {vdd})
va6 a6 0 pwl(0 0 1u {vdd})
va7 a7 0 pwl(0 0 1u {vdd})
va8 a8 0 pwl(0 0 1u {vdd})
va9 a9 0 pwl(0 0 1u {vdd})
va10 a10 0 pwl(0 0 1u {vdd})

* LOADS
vout out 0 0.75
vab ab 0 1.0
var ar 0 1.1

* Gear integration, since the trapezoidal rule rings point to point on the 1 nH feed
.options method=gear

.control
save i(vout)
tran 5n 30u uic
linearize
let iout = i(vout)*1e6
let final = iout[length(iout)-1]

* TIMES FROM THE END OF THE VDDA RAMP
let err = abs(iout-final)/0.25
let late = (err gt 1)
let t1 = vecmax(late*time)*1e6-1
echo "startup_1lsb_us = $&t1"
echo "final_fs_ua = $&final"
let late = (err gt 0.1)
let t2 = vecmax(late*time)*1e6-1
echo "startup_tenth_lsb_us = $&t2"
.endc
.end
