buffer offset, input range and supply current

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
vpin vpa vpa_pin 0

* FOLLOWER
vinp inp 0 0.5
xdut inp out out bias vpa_pin 0 buffer
ibias bias 0 5u
xload out vg1 vpa 0 buffer_load

.control
dc vinp 0.1 0.95 0.01
let offset_mv = 1000*(v(out) - v(inp))
let supply = 1e6*i(vpin)
let worst = 0
foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95
  let offset_level_mv = 1000
  meas dc offset_level_mv find offset_mv at=$level
  if abs(offset_level_mv) > worst
    let worst = abs(offset_level_mv)
  end
end
echo "offset_sys_max_mv = $&worst"
meas dc offset_0p3_mv find offset_mv at=0.3
meas dc offset_0p6_mv find offset_mv at=0.6
meas dc offset_0p95_mv find offset_mv at=0.95
meas dc error_0p1_mv find offset_mv at=0.1
meas dc error_0p2_mv find offset_mv at=0.2
meas dc supply_ua max supply
.endc
.end
