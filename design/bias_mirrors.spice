.subckt bias_mirrors AB ILS IBUF IPC IGD IFL VDDA VPA VSS

* CASCODE BIAS
xbs pm AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; four units, no cascode so it starts alone
xpmd pm pm VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA diode, L for output resistance
xpmo vcb pm VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA charges the cascode gates quickly
xbc vcb vcb nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; ten times the cascode density
xbt nb AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; six units held at two thirds of saturation

* UNIT MAINS
* Every main is made of one 0.5 uA unit of one width, because the corner shift of the threshold
* in the models depends on the instance width. A group is one kit device with mult and m, whose
* mismatch draw the kit scales by 1/sqrt(mult), as for that many units apart. The units are lvt, so AB
* settles near 0.5 V and the array's 8 uA charges their gates sooner after power-up.

* INPUT, 16 UNITS
xab nab AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16 ; 16 units of 0.5 uA in weak inversion

* ILS, 40 UNITS
xls nls AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=40 m=40 ; 40 units of 0.5 uA in weak inversion

* IBUF, 10 UNITS
xbuf nbuf AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=10 m=10 ; 10 units of 0.5 uA in weak inversion

* IPC, 32 UNITS
xpc npc AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=32 m=32 ; 32 units of 0.5 uA in weak inversion

* IGD, 16 UNITS
xgd ngd AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16 ; 16 units of 0.5 uA in weak inversion

* IFL, ONE UNIT
xfl nfl AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 ; one unit of 0.5 uA in weak inversion

* CASCODES
xabc AB vcb nab VSS sky130_fd_pr__nfet_g5v0d10v5 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 ; one 8 um finger per unit, as in every output
xlsc ILS vcb nls VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18 ; weak inversion for 0.3 V headroom
xbufc IBUF vcb nbuf VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 ; one 8 um finger per unit, weak inversion
xpcc IPC pcg npc VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 mult=4 m=4 ; gate on filtered VDDA, so IPC falls without waiting for the cascode bias
xgdc IGD vcb ngd VSS sky130_fd_pr__nfet_g5v0d10v5 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 ; one 8 um finger per unit, weak inversion
xflc IFL pcg nfl VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; on the same gate as IPC, so the floor starts early

* IPC AND IFL CASCODE GATE
* These two cascodes take a filtered VDDA in place of vcb, so the PMOS cascode bias and the floor come
* up with AB. Their mains then sit near 0.9 V of VDS, which puts IPC and IFL 8 to 10% above their unit count.
xrpcg VDDA pcg VSS sky130_fd_pr__res_high_po w=0.35 l=995 ; 1 MOhm
xcpcg pcg VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2.1 pF, keeps the supply ripple off IPC and IFL
.ends
