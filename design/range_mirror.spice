.subckt range_mirror IN RANGE X AR IPC VDDA VPA VSS

* RANGE DECODE
xinvn rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, static input
xinvp rangeb RANGE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum size, static input

* NMOS CASCODE BIAS
* AR sits one diode above VSS, so the cascode gate is rebuilt above it from a
* VDDA mirror to keep AR low enough for the array.
xar AR AR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA at low density, AR near 0.7 V
xarm pm AR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies AR 1:1
xpmd pm pm VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA diode, L for output resistance
xpmo vcn pm VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 ; 4 uA into the cascode bias, which must charge it within a microsecond at start-up

* KEEP-ALIVE
* About 75 nA always flows into IN, 0.3 LSB at the stack at every code. At code 0 it
* keeps both mirror diodes just below conduction, so code 1 and a low-code start-up need not slew
* them from the rails through several pF of gate.
xka IN pm kas VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; longest binned device, 1/12 of the 1 uA diode
xrka VDDA kas VSS sky130_fd_pr__res_high_po w=0.35 l=995 ; 1 MOhm of degeneration for a fraction of the 1 uA diode current
xbc vcn vcn nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 mult=4 m=4 ; output cascode density at full scale
xbt nb vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; triode, main VDS 0.24 to 0.37 V
xcnb nb VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, takes the channel charge of xbt when vcn rises at start-up
xcvcn vcn VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, holds the cascode gate through an input step

* HIGH RANGE CASCODE SWITCH
xtgn vcn RANGE cashi VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; carries no DC current
xtgp vcn rangeb cashi VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; carries no DC current
xoff cashi rangeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the extra cascodes off

* NMOS INPUT
xci IN vcn ni VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; same as the output cascodes
xni ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 15.75 uA unit, L for matching

* NMOS OUTPUT UNITS
xn1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; unit, always on
xc1 np vcn n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; weak inversion for low VGS, L against DIBL
xn2 n2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; unit, high range
xc2 np cashi n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; weak inversion for low VGS, L against DIBL
xn3 n3 IN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; unit, high range
xc3 np cashi n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; weak inversion for low VGS, L against DIBL
xn4 n4 IN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; unit, high range
xc4 np cashi n4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; weak inversion for low VGS, L against DIBL

* PMOS CASCODE BIAS FROM IPC
xbp1 pb IPC VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 ; triode, main VSD 0.17 to 0.22 V at full scale
xbp2 IPC IPC pb VPA sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 mult=4 m=4 ; output cascode density at 16 uA
xcipc1 IPC VPA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, absorbs the cascode turn-on charge
xcipc2 IPC VPA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, absorbs the cascode turn-on charge

* PMOS INPUT
xpci np IPC pi VPA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 ; same as the output cascodes
xpi pi np VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 ; 63 uA unit near weak inversion; short L keeps the gate small for low-code start-up

* PMOS OUTPUT UNITS
xp1 p1 np VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 ; unit
xpc1 X IPC p1 VPA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 ; wide for low VDSAT at the compliance edge
xp2 p2 np VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 ; unit
xpc2 X IPC p2 VPA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 ; wide for low VDSAT at the compliance edge
xp3 p3 np VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 ; unit
xpc3 X IPC p3 VPA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 ; wide for low VDSAT at the compliance edge
xp4 p4 np VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 ; unit
xpc4 X IPC p4 VPA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 ; wide for low VDSAT at the compliance edge

.ends
