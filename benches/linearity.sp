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

* CODE STAIRCASE
* 8 us for codes 0 to 3 and 3 us to code 7, where the mirrors run on under a microampere, then
* 1.5 us a code. A short dwell leaves the same fraction of each one-LSB step unsettled, which
* cancels in the difference of neighbouring codes.
VCODE vcode 0 PWL(0 0 8u 0 8.001u 1 16u 1 16.001u 2 24u 2 24.001u 3 32u 3 32.001u 4 35u 4 35.001u 5
+ 38u 5 38.001u 6 41u 6 41.001u 7 44u 7 44.001u 8 45.5u 8 45.501u 9 47u 9 47.001u 10 48.5u 10
+ 48.501u 11 50u 11 50.001u 12 51.5u 12 51.501u 13 53u 13 53.001u 14 54.5u 14 54.501u 15 56u 15
+ 56.001u 16 57.5u 16 57.501u 17 59u 17 59.001u 18 60.5u 18 60.501u 19 62u 19 62.001u 20 63.5u 20
+ 63.501u 21 65u 21 65.001u 22 66.5u 22 66.501u 23 68u 23 68.001u 24 69.5u 24 69.501u 25 71u 25
+ 71.001u 26 72.5u 26 72.501u 27 74u 27 74.001u 28 75.5u 28 75.501u 29 77u 29 77.001u 30 78.5u 30
+ 78.501u 31 80u 31 80.001u 32 81.5u 32 81.501u 33 83u 33 83.001u 34 84.5u 34 84.501u 35 86u 35
+ 86.001u 36 87.5u 36 87.501u 37 89u 37 89.001u 38 90.5u 38 90.501u 39 92u 39 92.001u 40 93.5u 40
+ 93.501u 41 95u 41 95.001u 42 96.5u 42 96.501u 43 98u 43 98.001u 44 99.5u 44 99.501u 45 101u 45
+ 101.001u 46 102.5u 46 102.501u 47 104u 47 104.001u 48 105.5u 48 105.501u 49 107u 49 107.001u 50
+ 108.5u 50 108.501u 51 110u 51 110.001u 52 111.5u 52 111.501u 53 113u 53 113.001u 54 114.5u 54
+ 114.501u 55 116u 55 116.001u 56 117.5u 56 117.501u 57 119u 57 119.001u 58 120.5u 58 120.501u 59
+ 122u 59 122.001u 60 123.5u 60 123.501u 61 125u 61 125.001u 62 126.5u 62 126.501u 63)

.control
set wr_singlescale
set wr_vecnames
option klu
save i(vstack) v(vcode) @m.xdut.xcore.xrep.xmc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xrep.xmc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xrange.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xrange.xpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xsenses.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsenses.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsensec.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsensec.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* LOW RANGE, THEN HIGH RANGE
foreach rangebit 0 1
  alter vrange dc = $rangebit
  tran 100n 128u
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
