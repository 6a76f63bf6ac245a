range_mirror full-scale gain for mismatch runs

* SUPPLIES
vddsrc vddfeed 0 {vdd}
rdd vddfeed vddl 0.5
ldd vddl vdda 1n
vpasrc vpafeed 0 {vpa}
rpa vpafeed vpal 0.5
lpa vpal vpa 1n

* INPUTS AND LOAD
iin 0 in 15.75u
iar 0 ar 1u
iipc ipc 0 16u
vrange range 0 0
vx x 0 1.8

xdut in range x ar ipc vdda vpa 0 range_mirror

.control
set noaskquit
op
let gain_low = i(vx) / 15.75u
set gain_low = "$&gain_low"
let vddv = v(vddfeed)
alter @vrange[dc] = $&vddv
op
let gain_high = i(vx) / 15.75u
echo "gain_low = $gain_low"
echo "gain_high = $&gain_high"
.endc
.end
