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
XREP X XFB G D T2 IFL VPA VSS replica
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

.ends stack_bias_core

.subckt stack_bias VDDA VPA VSS IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE VG1 VG2 VG3
XCORE VDDA VPA VSS IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RANGE VG1 VG2 VG3 VB VB X X stack_bias_core
.ends stack_bias
