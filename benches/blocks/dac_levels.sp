dac core static currents into OUT, per group and full scale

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
* FULL SCALE
op
let vhigh = v(sup)
set vhigh = "$&vhigh"
let fs = i(vout)*1e6
echo "fs_ua = $&fs"
let x = 100*(fs/15.75-1)
echo "fs_error_pct = $&x"
let x = 100*(i(vab)/8u-1)
echo "ab_error_pct = $&x"
let x = 100*(i(var)/1u-1)
echo "ar_error_pct = $&x"
let x = v(iref)
echo "iref_v = $&x"
let x = v(in1)
echo "switch_in_v = $&x"
alter vout dc = 0.5
op
let x = 100*(i(vout)*1e6/15.75-1)
echo "fs_error_out050_pct = $&x"
alter vout dc = 0.85
op
let x = 100*(i(vout)*1e6/15.75-1)
echo "fs_error_out085_pct = $&x"
let x = v(in1)
echo "switch_in_out085_v = $&x"
alter vout dc = 0.75

* ONE GROUP AT A TIME, OUT AT 0.5, 0.75 AND 0.85 V
set worst = 0
foreach level 0.75 0.5 0.85
  alter vout dc = $level
  set group = 0
  foreach name u1 u2 u3 u4 u5 u6 u7 b2 b1 b0
    let next = $group+1
    set group = "$&next"
    foreach other 1 2 3 4 5 6 7 8 9 10
      alter va$other dc = 0
    end
    alter va$group dc = $vhigh
    op
    let nominal = 2
    if $group = 8
      let nominal = 1
    end
    if $group = 9
      let nominal = 0.5
    end
    if $group = 10
      let nominal = 0.25
    end
    let x = 100*(i(vout)*1e6/nominal-1)
    if $level = 0.75
      echo "error_pct_$name = $&x"
    end
    let size = abs(x)
    if size > $worst
      set worst = "$&size"
    end
  end
end
echo "group_worst_error_pct = $worst"
.endc
.end
