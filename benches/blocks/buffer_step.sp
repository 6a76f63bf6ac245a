buffer step response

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

* SUPPLY FEED
vsup sup 0 {vpa}
rsup sup mid 0.5
lsup mid vpa 1n

* FOLLOWER
* Steps of 0.65 V with 1 ns edges, up at 2 us and down at 5 us.
vinp inp 0 pwl(0 0.3 2u 0.3 2.001u 0.95 5u 0.95 5.001u 0.3)
xdut inp out out bias vpa 0 buffer
ibias bias 0 5u
xload out vg1 vpa 0 buffer_load

.control
save v(out) v(inp) v(vg1)
tran 1n 8u
let band = 0.01*0.65
meas tran high find v(out) at=4.9u
meas tran low find v(out) at=7.9u
let err_up = abs(v(out) - high)
let err_down = abs(v(out) - low)
meas tran t_up when err_up=band cross=last from=2u to=4.9u
meas tran t_down when err_down=band cross=last from=5u to=7.9u
meas tran peak max v(out) from=2u to=4.9u
meas tran dip min v(out) from=5u to=7.9u
let settle_up_us = (t_up - 2e-6)*1e6
let settle_down_us = (t_down - 5e-6)*1e6
let over_up_mv = (peak - high)*1000
let under_down_mv = (low - dip)*1000
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "overshoot_up_mv = $&over_up_mv"
echo "undershoot_down_mv = $&under_down_mv"
.endc
.end
