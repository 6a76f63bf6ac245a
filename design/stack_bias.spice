* REPLICA WELL JUNCTIONS
* Magic extracts no diode from a plain isolated p-well, so the junctions of the replica's deep n-well
* sit here, outside the drawn cell, on the nets it brings out. Sizes are the layout estimate: a
* 3.0 x 6.5 um well for MC, 3.6 x 13 um for the follower, 19.6 x 13 um for XMT, and a 31.7 x 15.9 um
* outline.
* Each p-well's bottom is entered as sidewall (1.04 um of edge per um2, the kit's cj over cjsw) with a
* token area. The kit's series resistance of 9e-10 Ohm is divided by the area, and at a full area its
* conductance swamped the matrix and left about 1 uA of rounding current on a 1 V anode.
.subckt replica_wells D SF MCD DNW VSS
XDMC D DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=39.3 $ MC p-well, 19.5 um2 and 19 um
XDLS SF DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=81.9 $ follower p-well, 46.8 um2 and 33.2 um
XDMT MCD DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=330.4 $ XMT p-well, 255 um2 and 65.2 um
XDDN VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=504 perim=95.2 $ deep n-well and its n-well ring, anode on VSS
.ends replica_wells

* The core brings the two feedback nodes out (VBFB beside VB, XFB beside X) so that the stability
* testbench can open each loop; stack_bias ties them and is what every other testbench instantiates.

.subckt stack_bias_core VDDA VPA VSS IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE VG1 VG2 VG3 VB VBFB X XFB

* CURRENT DAC
XARRAY VDDA VSS IREF U1 U2 U3 U4 U5 U6 U7 B2 B1 B0 AB AR unit_array
XDEC CODE3 CODE4 CODE5 TH1 TH2 TH3 TH4 TH5 TH6 TH7 VDDA VSS thermo_decoder
XSW1 U1 TH1 OUT VSS VDDA VSS steer_switch
XSW2 U2 TH2 OUT VSS VDDA VSS steer_switch
XSW3 U3 TH3 OUT VSS VDDA VSS steer_switch
XSW4 U4 TH4 OUT VSS VDDA VSS steer_switch
XSW5 U5 TH5 OUT VSS VDDA VSS steer_switch
XSW6 U6 TH6 OUT VSS VDDA VSS steer_switch
XSW7 U7 TH7 OUT VSS VDDA VSS steer_switch
XSW8 B2 CODE2 OUT VSS VDDA VSS steer_switch
XSW9 B1 CODE1 OUT VSS VDDA VSS steer_switch
XSW10 B0 CODE0 OUT VSS VDDA VSS steer_switch

* SUPPLY
XDECAP VDDA VSS supply_decap

* RANGE AND BIAS
XRANGE OUT RANGE X AR IPC VDDA VPA VSS range_mirror
XBIAS AB G IBUF IPC IGD IFL VDDA VPA VSS bias_mirrors

* GATE DRIVE
XREP X XFB G D SF T2 T3 MCD IFL DNW VPA VSS replica
XBUF G VBFB VB IBUF VPA VSS buffer
XFILT VB VF VG1 VSS gate_filter
XLAD VPA VB T2 T3 VG2 VG3 VSS gate_ladder
XGUARD VB VF G IGD VPA VSS gate_guard

* ESTIMATED WIRE LOADS
* Metal 2 and 3 at about 0.1 fF/um, lengths from the floorplan estimate.
CWOUT OUT VSS 60f $ array to range mirror, 600 um
CWTH1 TH1 VSS 15f $ decoder to switch rows
CWTH2 TH2 VSS 15f
CWTH3 TH3 VSS 15f
CWTH4 TH4 VSS 15f
CWTH5 TH5 VSS 15f
CWTH6 TH6 VSS 15f
CWTH7 TH7 VSS 15f
CWAB AB VSS 30f $ array to bias block
CWAR AR VSS 30f
CWX X VSS 30f
CWG G VSS 20f
CWD D VSS 10f
CWMCD MCD VSS 10f
CWT2 T2 VSS 20f
CWVB VB VSS 40f $ buffer, ladder foot, filter and guard
CWVF VF VSS 15f
CWVG1 VG1 VSS 100f $ gate route to the stack, 1 mm
CWVG2 VG2 VSS 100f
CWVG3 VG3 VSS 100f
CWIBUF IBUF VSS 20f
CWIPC IPC VSS 30f
CWIGD IGD VSS 20f
CWIFL IFL VSS 20f

* REPLICA WELL JUNCTIONS
XWELLS D SF MCD DNW VSS replica_wells

.ends stack_bias_core

.subckt stack_bias VDDA VPA VSS IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE VG1 VG2 VG3
XCORE VDDA VPA VSS IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE VG1 VG2 VG3 VB VB X X stack_bias_core
.ends stack_bias
