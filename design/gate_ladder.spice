.subckt gate_ladder VPA VB T2 T3 VG2 VG3 VSS

* LADDER
* Sixteen equal units: seven from VB to T2, seven more to T3 and two to VPA, so r2 = 7/16 and
* r3 = 14/16. The foot on VB lets the taps track VGS. r3 is centred between FET3 at ss_cold, 16 mA
* and a 0.2 Ohm choke, and FET3 at ff_hot with an 8 Ohm choke, and r2 = r3/2 shares the rest evenly.
XR1 VB N1 VSS sky130_fd_pr__res_high_po w=1 l=32 $ 10.8 kOhm unit, 15 uA from 3.3 V
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR4 N3 N4 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR5 N4 N5 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR6 N5 N6 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR7 N6 T2 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR8 T2 N8 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR9 N8 N9 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR10 N9 N10 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR11 N10 N11 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR12 N11 N12 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR13 N12 N13 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR14 N13 T3 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR15 T3 N15 VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit
XR16 N15 VPA VSS sky130_fd_pr__res_high_po w=1 l=32 $ unit

* FEEDS TO THE UPPER GATES
XRG2 T2 VG2 VSS sky130_fd_pr__res_high_po w=1 l=153 $ 50 kOhm, isolates the tap from the gate's RF ground
XRG3 T3 VG3 VSS sky130_fd_pr__res_high_po w=1 l=153 $ 50 kOhm

.ends gate_ladder
