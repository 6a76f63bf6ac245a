.subckt replica X XFB G D SF T2 T3 MCD IFL DNW VPA VSS

* REPLICA AND CASCODES
XMR D G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one stack unit, so corner shift and density match FET1
XMC MCD T2 D D sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ one FET2 unit on tap T2, holds D at FET1's drain voltage
XMT X VPF MCD MCD sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ stands in for FET3 on tap T3, body on source; 16 fingers bring its VGS within 0.15 V of a stack unit's
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF, dominant pole of the loop at X

* CASCODE ON T3
* XMT stands in for FET3, so MC's drain MCD sits at T3 less one VGS, where FET2's drain sits, and MC
* runs at FET2's VDS over code, corner and supply. It is a thick device because at power-up the range
* mirror can drive X toward VPA while D is still low. MC then sees at most T3 - T2 plus the difference of
* the two VGS, which is FET2's own share (11/24 of VPA with VB held at VSS).
XRPF T3 VPF VSS sky130_fd_pr__res_high_po w=0.35 l=49.7 $ 50 kOhm, no DC current; 0.2 us with XCPF, so the gate keeps up with a 1 us ramp
XCPF VPF VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, holds the gate when X jumps at power-up and keeps the PA's RF on the ladder off it

* LEVEL SHIFT
* X must stay above MCD by XMT's VDSAT and at least 0.6 V under VPA, and both bounds follow VPA. Under
* a +3 dBm drive VPA swings by about 0.5 V each way at ss_cold, and with X nearer VPA than that the output cascode
* drops out on the troughs and pulls VB down. Most of the level-shift sink is therefore drawn from VPA:
* one branch through two thick diodes grows about in proportion to VPA, and one through three diodes
* is nearly off at ss_cold and adds its share only towards ff_hot. The bias sink ILS adds 20 uA at G.
XMLS VPA XFB SF SF sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower in its own p-well, body on source
XRS SF G VSS sky130_fd_pr__res_high_po w=1 l=12 $ 4 kOhm, 0.5 V of shift at tt
XCB SF G sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF bypass, keeps the follower pole off the loop

* SINK FROM VPA
XRSR VPA SR VSS sky130_fd_pr__res_high_po w=1 l=300 $ 100 kOhm, 7 to 18 uA from ss_cold to ff_hot
XMSR SR SR SM VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ upper diode; the pair takes about 2.2 V
XMSM SM SM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower diode, mirror reference
XMSS G SM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ six copies into G
XCSM SM VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, keeps the PA's RF on VPA off the sink
XRQR VPA QR VSS sky130_fd_pr__res_high_po w=1 l=100 $ 33 kOhm, 0.1 uA at ss_cold, 5 uA at tt, 16 uA at ff_hot
XMQ1 QR QR QA VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three diodes take about 3 V at ss_cold
XMQ2 QA QA QM VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode
XMQM QM QM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower diode, mirror reference
XMQS G QM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=1 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ seven copies into G
XCQM QM VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, keeps the PA's RF on VPA off the sink

* DEEP N-WELL
* MC, XMT and the follower sit in isolated p-wells of one deep n-well. Its tie is filtered from VPA, because
* VPA carries the PA's 2.4 GHz ripple and the p-well junctions would couple it into D, MCD and SF.
XRDN VPA DNW VSS sky130_fd_pr__res_high_po w=0.35 l=99 $ 100 kOhm, carries only junction leakage
XCDN DNW VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, corner near 1.6 MHz

* FLOOR ON X
* Eight more stack units on G take their current out of the IFL reference at N. Only the part of
* IFL that they leave over reaches MND. Forty times that is mirrored into X, so the floor is off
* at code 1 and up, yet lifts X from VSS within a few microseconds after power-up.
* With the floor off no current flows in the diode at P, which would leave P without a DC path
* and let the twenty copies leak into X. A small copy of IFL holds P at VPA instead.
XMFP IFL IFL VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IFL diode, 0.5 uA
XMFS N IFL VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference into N
XMF1 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ stack unit, senses the replica current
XMF2 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ stack unit
XMF3 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ stack unit
XMF4 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ stack unit
XMF5 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ stack unit
XMF6 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ stack unit
XMF7 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ stack unit
XMF8 N G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ eight units turn the floor off once MR passes IFL/8, below the keep-alive
XMND N N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes what the units leave over
XMNS P N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy up to VPA
XMPD P P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, off with no floor current
XMPH P IFL VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 34 nA holds P at VPA while the floor is off
XMPI1 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twenty double copies lift X at up to 20 uA after power-up
XMPI2 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI3 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI4 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI5 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI6 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI7 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI8 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI9 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI10 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI11 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI12 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI13 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI14 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI15 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI16 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI17 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI18 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI19 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMPI20 X P VPA VPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy

.ends replica
