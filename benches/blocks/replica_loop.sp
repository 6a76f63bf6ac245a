* Replica loop with ideal stand-ins for the range mirror, the bias sinks and the buffer
.include design/stack_bias.spice

VPA_SRC vpa 0 {vpa}
IX vpa x DC 252u
ILS g 0 20u
IFL ifl 0 0.5u
BT2 t2 0 V = v(g) + 10/24*(v(vpa) - v(g))
BT3 t3 0 V = v(g) + 21/24*(v(vpa) - v(g))
VPROBE xfb x DC 0 AC 0
IPROBE 0 x DC 0 AC 0
XREP x xfb g d sf t2 t3 mcd ifl dnw vpa 0 replica
XWELLS d sf mcd dnw 0 replica_wells

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINTS
* X current at code 0, code 1 of the low range and full scale of the high range.
alter ix dc = 0
op
let imr = @m.xrep.xmr.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "code0_replica_ua = $&imr"
alter ix dc = 1u
op
let imr = @m.xrep.xmr.msky130_fd_pr__nfet_01v8[id] * 1e6
let floor = @m.xrep.xmpi1.msky130_fd_pr__pfet_g5v0d10v5[id] * 20e9
let margin = (@m.xrep.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xrep.xmc.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "code1_replica_ua = $&imr"
echo "code1_floor_na = $&floor"
echo "code1_mc_margin_mv = $&margin"
alter ix dc = 252u
op
let vls = v(x) - v(g)
let margin = (@m.xrep.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xrep.xmc.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "fs_g_v = $&v(g)"
echo "fs_x_v = $&v(x)"
echo "fs_level_shift_v = $&vls"
echo "fs_mc_margin_mv = $&margin"

* LOOP GAIN
foreach ix 0 1u 4u 252u
  alter ix dc = $ix
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1k 1g
  let vx = v(x)
  let ix = -i(vprobe)
  wrdata replica_{$ix}_v.txt vx ix
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 1g
  let vx = v(x)
  let ix = -i(vprobe)
  wrdata replica_{$ix}_i.txt vx ix
end
.endc
.end
