.subckt gate_guard VB VF G IGD VPA VSS

* HOLD-ON FROM VPA
* IGD is both the guard gate and the release input: bias_mirrors sinks 8 uA from it once IREF is alive,
* twice what the pull-up can deliver, so the gate falls to VSS and the pull-downs let go.
XRPU VPA IGD VSS sky130_fd_pr__res_high_po w=0.35 l=995 $ 1 MOhm, 3.6 uA at most, within the release current

* PULL-DOWNS
XMGB VB IGD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds VB against the ladder's 28 uA
XMGF VF IGD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges CF

* WEAK HOLD ON G
* G has no DC path while the bias is dead, and VPA couples it up. It is held through 200 kOhm
* only: if the range mirror drives X before the guard lets go, the level shift must still lift G
* and close the replica loop, or X runs up to VPA across the thin cascode MC.
XMGG GH IGD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch; its resistor sets the current
XRGG G GH VSS sky130_fd_pr__res_high_po w=0.35 l=199 $ 200 kOhm, 4 uA at most, which the follower overrides

.ends gate_guard
