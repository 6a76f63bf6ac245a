* Replica loop with ideal stand-ins for the range mirror, the bias sinks and the buffer
VPA_SRC vpa 0 {vpa}
IX vpa x DC 252u
ILS g 0 20u
IFL ifl 0 0.5u
BT2 t2 0 V = v(g) + 0.4*(v(vpa) - v(g))
VPROBE xfb x DC 0 AC 0
IPROBE 0 x DC 0 AC 0
XREP x xfb g d t2 ifl vpa 0 replica

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINTS OVER THE CODES
foreach ix 0 0.25u 1u 2u 4u 8u 63u 126u 252u
  alter ix dc = $ix
  op
  let vls = v(x) - v(g)
  let mr = @m.xrep.xmr.msky130_fd_pr__nfet_01v8[id]
  let mcm = @m.xrep.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xrep.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  let fl = v(xrep.n)
  echo "ix $ix : g $&v(g) d $&v(d) x $&v(x) vls $&vls imr $&mr mc_margin $&mcm n $&fl"
end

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
