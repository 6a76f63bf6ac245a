* Two-level deck for the netlist flattener
.subckt inner d g s
XM1 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ thin device
XM2 d g s s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 $ thick, not listed
.ends inner
.subckt outer in out vdd
XA out mid 0 inner
XB mid in 0 inner
XP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=0.35
XR in out 0 sky130_fd_pr__res_high_po w=1 l=10
.ends outer
VDD vdd 0 1.8
XTOP in out vdd outer
.control
* a control line with x in it must not be read as an instance
echo xdummy
.endc
.end
