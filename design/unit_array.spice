.subckt unit_array VDDA VSS IREF U1 U2 U3 U4 U5 U6 U7 B2 B1 B0 AB AR
* Each group of units is one kit device with mult and m. The kit scales its mismatch draw by
* 1/sqrt(mult), so the group's current carries the spread of its units summed, which is all that
* DNL and the mirrors see. The layout draws every unit apart, and LVS merges parallel devices.

* UNIT SOURCE AND CASCODE
* Source: 0.25 uA, w=3 l=12 for 1.5% sigma with Vsg 0.84 V at ss_cold.
* Cascode: w=1 l=0.5, a small drain for little VDDA coupling into OUT.

* REFERENCE
XREFS SREF GREF VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=40 m=40 $ 40 units, diode through the cascode
XREFC GREF IREF SREF VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40 m=40 $ 40 cascodes, gate 0.1 V below the source gate
XRLS GREF IREF VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kOhm, cascode gates 0.1 V under the unit gates

* GATE FILTERS
* The IREF source brings 1 pF to VSS. The resistors and MIM keep the ripple current it draws
* off the unit gates. More filtering slows start-up, since 10 uA must move all of this charge.
XRFG GREF G VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kOhm, 0.35 us with the 32 pF on G
XRFC IREF C VSS sky130_fd_pr__res_high_po w=0.35 l=3 $ 3.9 kOhm
XCG_1 G VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCG_2 G VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCG_3 G VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCG_4 G VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCG_5 G VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCG_6 G VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCC_1 C VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCC_2 C VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCC_3 C VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCC_4 C VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCC_5 C VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF
XCC_6 C VDDA sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.1 pF, six make 12.4 pF

* CODE UNITS
XU1S SU1 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8 $ unary group, 8 units
XU1C U1 C SU1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 cascodes
XU2S SU2 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8 $ unary group, 8 units
XU2C U2 C SU2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 cascodes
XU3S SU3 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8 $ unary group, 8 units
XU3C U3 C SU3 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 cascodes
XU4S SU4 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8 $ unary group, 8 units
XU4C U4 C SU4 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 cascodes
XU5S SU5 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8 $ unary group, 8 units
XU5C U5 C SU5 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 cascodes
XU6S SU6 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8 $ unary group, 8 units
XU6C U6 C SU6 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 cascodes
XU7S SU7 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8 $ unary group, 8 units
XU7C U7 C SU7 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 cascodes
XB2S SB2 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4 $ 4 units
XB2C B2 C SB2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ cascodes
XB1S SB1 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2 $ 2 units
XB1C B1 C SB1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ cascodes
XB0S SB0 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1 $ 1 unit
XB0C B0 C SB0 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ cascode

* ALWAYS ON
XABS SAB G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=32 m=32 $ 32 units, 8 uA to the bias block
XABC AB C SAB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32 $ cascodes
XARS SAR G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4 $ 4 units, 1 uA to the range mirror
XARC AR C SAR VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ cascodes

* DUMMIES
* The edge dummies are drawn in the layout with every terminal on VDDA. LVS drops shorted
* dummies, so they are left out here and cost no simulation time.

.ends unit_array
