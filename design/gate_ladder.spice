.subckt gate_ladder VPA VB T2 T3 VG2 VG3 VSS

* LADDER
* Twenty-four equal units: ten from VB to T2, eleven more to T3 and three to VPA, so r2 = 10/24
* and r3 = 21/24. The foot on VB lets the taps track VGS. r3 is centred between FET3 at ss_cold,
* 16 mA and a 0.2 Ohm choke, and FET3 at ff_hot, 16 mA and an 8 Ohm choke. r2 stays at 5/12,
* which leaves FET1's drain, and with it the replica cascode's headroom at ff_hot, where it was.
XR1 VB N1 VSS sky130_fd_pr__res_high_po w=1 l=16 $ 5.6 kOhm unit, 19 uA from 3.3 V
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR4 N3 N4 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR5 N4 N5 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR6 N5 N6 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR7 N6 N7 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR8 N7 N8 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR9 N8 N9 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR10 N9 T2 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR11 T2 N11 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR12 N11 N12 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR13 N12 N13 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR14 N13 N14 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR15 N14 N15 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR16 N15 N16 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR17 N16 N17 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR18 N17 N18 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR19 N18 N19 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR20 N19 N20 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR21 N20 T3 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR22 T3 N22 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR23 N22 N23 VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit
XR24 N23 VPA VSS sky130_fd_pr__res_high_po w=1 l=16 $ unit

* FEEDS TO THE UPPER GATES
XRG2 T2 VG2 VSS sky130_fd_pr__res_high_po w=1 l=153 $ 50 kOhm, isolates the tap from the gate's RF ground
XRG3 T3 VG3 VSS sky130_fd_pr__res_high_po w=1 l=153 $ 50 kOhm

.ends gate_ladder
