* SUPPLY FEEDS
RFVDDA vdda_s vdda_f 0.5
LFVDDA vdda_f vdda 1n
RFVPA vpa_s vpa_f 0.5
LFVPA vpa_f vpa 1n

* REFERENCE SOURCE IMPEDANCE
RIREF iref 0 10meg
CIREF iref 0 1p

* CODE PINS
* The testbench sets a code number on vcode and 0 or 1 on vrange. Each bit is a logic level that
* follows the VDDA source, so it ramps with VDDA at power-up, and reaches its pin through a kit buffer.
BC0 code_in0 0 V = v(vdda_s) * (floor((v(vcode)+0.5)/1) - 2*floor((v(vcode)+0.5)/2))
BC1 code_in1 0 V = v(vdda_s) * (floor((v(vcode)+0.5)/2) - 2*floor((v(vcode)+0.5)/4))
BC2 code_in2 0 V = v(vdda_s) * (floor((v(vcode)+0.5)/4) - 2*floor((v(vcode)+0.5)/8))
BC3 code_in3 0 V = v(vdda_s) * (floor((v(vcode)+0.5)/8) - 2*floor((v(vcode)+0.5)/16))
BC4 code_in4 0 V = v(vdda_s) * (floor((v(vcode)+0.5)/16) - 2*floor((v(vcode)+0.5)/32))
BC5 code_in5 0 V = v(vdda_s) * floor((v(vcode)+0.5)/32)
BRG range_in 0 V = v(vdda_s) * floor(v(vrange)+0.5)
XDRV0 code_in0 0 0 vdda vdda code0 sky130_fd_sc_hd__buf_2
XDRV1 code_in1 0 0 vdda vdda code1 sky130_fd_sc_hd__buf_2
XDRV2 code_in2 0 0 vdda vdda code2 sky130_fd_sc_hd__buf_2
XDRV3 code_in3 0 0 vdda vdda code3 sky130_fd_sc_hd__buf_2
XDRV4 code_in4 0 0 vdda vdda code4 sky130_fd_sc_hd__buf_2
XDRV5 code_in5 0 0 vdda vdda code5 sky130_fd_sc_hd__buf_2
XDRVR range_in 0 0 vdda vdda range sky130_fd_sc_hd__buf_2

* PA STACK
VSTACK vpa vpa_stack 0
XPA vpa_stack vg1 vg2 vg3 rfin rfout 0 pa_stack
RRFIN rf_s rfin 50
VRF rf_s 0 DC 0 AC 0
RRFOUT rfout 0 50
