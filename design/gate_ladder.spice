.subckt gate_ladder VPA VB T2 T3 VG2 VG3 VSS

* LADDER
* Twelve equal units: five from VB to T2, five more to T3 and two to VPA, so r2 = 5/12 and
* r3 = 10/12. The foot on VB lets the taps track VGS, and r2 above one third centres the top
* FET's share between ss_cold at 16 mA and ff_hot at 4 mA.
XR1 VB N1 VSS sky130_fd_pr__res_high_po w=1 l=32 $ 10.8 kOhm unit, 20 uA from 3.3 V
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR4 N3 N4 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR5 N4 T2 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR6 T2 N6 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR7 N6 N7 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR8 N7 N8 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR9 N8 N9 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR10 N9 T3 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR11 T3 N11 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR12 N11 VPA VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit

* FEEDS TO THE UPPER GATES
XRG2 T2 VG2 VSS sky130_fd_pr__res_high_po w=1 l=153 $ 50 kOhm, isolates the tap from the gate's RF ground
XRG3 T3 VG3 VSS sky130_fd_pr__res_high_po w=1 l=153 $ 50 kOhm

.ends gate_ladder
