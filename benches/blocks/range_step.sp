range_mirror step response, high range, X held

* SUPPLIES
vddsrc vddfeed 0 {vdd}
rdd vddfeed vddl 0.5
ldd vddl vdda 1n
vpasrc vpafeed 0 {vpa}
rpa vpafeed vpal 0.5
lpa vpal vpa 1n

* INPUTS AND LOAD
iin 0 in pulse(0 15.75u 100n 1n 1n 1.5u 5u)
iar 0 ar 1u
iipc ipc 0 16u
vx x 0 {xhold}
.param xhold=1.8

xdut in vdda x ar ipc vdda vpa 0 range_mirror

.control
set noaskquit
save i(vx)
tran 0.5n 4u
let ix = i(vx)
meas tran ifinal avg ix from=1.4u to=1.6u
meas tran izero avg ix from=50n to=95n
let err = abs(ix / ifinal - 1)
meas tran tup when err=0.01 fall=last from=100n to=1.6u
let settle_up_us = (tup - 100n) * 1e6
meas tran tdn when ix=0.01*ifinal fall=last from=1.6u to=4u
let settle_down_us = (tdn - 1.601u) * 1e6
let final_ua = ifinal * 1e6
let zero_na = izero * 1e9
echo "step_final_ua = $&final_ua"
echo "step_zero_na = $&zero_na"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
.endc
.end
