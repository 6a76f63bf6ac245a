* Stack current at every code of both ranges, a staircase in transient
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VRANGE vrange 0 DC 0

* ARRAY HEADROOM COPY
* Extraction renumbers the drawn array's devices, so the MSB margins are read from one unit copied
* here. Its gates sit on the array's gate lines and ESENSE holds its output at the MSB group's
* output, so it sees the same terminal voltages without loading either node.
XSENSES sense_s xdut.xcore.xarray.g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSENSEC sense_out xdut.xcore.xarray.c sense_s vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ESENSE sense_out 0 xdut.xcore.u7 0 1

.include benches/staircase.spice

.control
set wr_singlescale
set wr_vecnames
option klu
save i(vstack) v(vcode) @m.xdut.xcore.xrep.xmc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xrep.xmc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xrange.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xrange.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xsenses.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsenses.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsensec.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsensec.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* LOW RANGE, THEN HIGH RANGE
foreach rangebit 0 1
  alter vrange dc = $rangebit
  tran 100n $&staircase_end
  let istack = i(vstack)
  let code = v(vcode)
  let mc = @m.xdut.xcore.xrep.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrep.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  let pcas = abs(@m.xdut.xcore.xrange.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xrange.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let unit = abs(@m.xsenses.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsenses.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let cascode = abs(@m.xsensec.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsensec.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  wrdata linearity_{$rangebit}.txt code istack mc pcas unit cascode
  destroy all
end
.endc
.end
