.subckt buffer INP INM OUT IBIAS VPA VSS

* SUPPLY FILTER
* Under RF drive the PA puts over 1 V peak to peak of 2.4 GHz on VPA at ss_cold. Its troughs starved
* the input pair and the buffer lost VB by 0.2 V on average, so the buffer runs from a filtered VPA.
xrsup VPA SUPPLY VSS sky130_fd_pr__res_high_po w=1 l=3 $ 1 kOhm, 38 mV at the buffer's current
xcsup SUPPLY VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF, corner near 16 MHz

* BIAS
xbias IBIAS IBIAS SUPPLY SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5 uA diode, VSG 1.3 V
xtail tail IBIAS SUPPLY SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 10 uA, VDSAT 0.2 V leaves 0.25 V spare at INP 0.95 V, ss_cold

* INPUT PAIR
* Each input drives a stacked pair: the long device sets the current and the wide one above it
* shields its drain, so the systematic offset stays under 0.15 mV with no extra bias.
* The pair bodies sit on the supply to raise their VSG, and that margin is the stacked device's headroom.
xinm midm INM srcm SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 384 um2 for 0.9 mV sigma
xinp midp INP srcp SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ matches xinm
xrsm tail srcm VSS sky130_fd_pr__res_high_po w=2.85 l=240 $ 27 kOhm, gm down to 24 uS so a 0.65 V step barely slews
xrsp tail srcp VSS sky130_fd_pr__res_high_po w=2.85 l=240 $ matches xrsm
xcasm mirror INM midm midm sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ VSG 0.2 to 0.5 V under the pair's, own well
xcasp stage1 INP midp midp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches xcasm

* LOAD MIRROR
xldm mirror mirror footm VSS sky130_fd_pr__nfet_g5v0d10v5 w=96 l=2 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32 $ 192 um2, weak inversion
xldp stage1 mirror footp VSS sky130_fd_pr__nfet_g5v0d10v5 w=96 l=2 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32 $ matches xldm
xrnm footm VSS VSS sky130_fd_pr__res_high_po w=2.85 l=270 $ 31 kOhm, cuts the mirror's offset share by four and keeps the mirror gate near 1 V
xrnp footp VSS VSS sky130_fd_pr__res_high_po w=2.85 l=270 $ matches xrnm

* OUTPUT STAGE
xsink OUT stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 35 to 50 uA, VDSAT under 0.15 V for OUT down to 0.1 V
xsrc src IBIAS SUPPLY SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 20 uA, four times the diode
* The diode step keeps the source from lifting OUT while VPA is still too low for the input pair.
xlimit OUT OUT src src sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1.1 to 1.4 V step at 20 uA

* START-UP CLAMP
* en is high whenever the mirror gate is low, that is with no bias, with VPA too low for the input pair,
* or while the bias comes up. It then holds OUT at VSS and lifts stage1, so the output stage is
* already on when the loop takes over and OUT rises from below.
xensrc en IBIAS SUPPLY SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA, full on while the bias node is pulled to VSS
xleak en VSS SUPPLY SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.6 uA with no bias, the longest and narrowest binned device
xensense en mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps en under 50 mV through the 0.7 V dip of the mirror gate in a falling step
xinvp enb en SUPPLY SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter
xinvn enb en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter
xwakesrc wake IBIAS SUPPLY SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 5 uA, strong at low VPA, none without bias
xwakesw stage1 enb wake SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xfollow SUPPLY en stage1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts stage1 with no bias, under 5.5 uA with the leak
xclamp OUT en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the ladder and source once en passes 1.2 V

* COMPENSATION
xrz stage1 comp VSS sky130_fd_pr__res_high_po w=1.41 l=60 $ 14 kOhm, zero near 15 MHz lifts the margin past 70 deg
xcc comp OUT sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ 0.85 pF, crossover 3 to 4 MHz
.ends buffer
