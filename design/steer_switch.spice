.subckt steer_switch IN D OUT DUMP VDDA VSS
XMO OUT DB IN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA in under 60 mV at ss_cold, small junction on OUT
XMD DUMP D IN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMO, so both sides load IN alike

* GATE INVERTER
XIP DB D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width for even edges
XIN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends
