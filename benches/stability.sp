* Loop gain of the buffer and of the replica loop at every code of one range
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

* benches/stability.sh sets the range (rangebit). It first runs this circuit through the linearity
* staircase in transient, with a control section of its own, and writes each code's state from it.
.csparam range = {rangebit}
.option klu

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 vb vbfb x xfb stack_bias_core
* The AC runs set the code's DC value.
.include benches/staircase.spice
VRANGE vrange 0 DC {rangebit}

* LOOP PROBES
* A 0 V source opens each loop between its driving node and the input it feeds, and a current
* source injects into the driving node: the two runs of Tian's method.
VPB vbfb vb DC 0 AC 0
IPB 0 vb DC 0 AC 0
VPR xfb x DC 0 AC 0
IPR 0 x DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

* NODESETS
* Each code's operating points start from the circuit's state at the end of that code in the
* staircase. ngspice reads nodesets only when it loads a circuit, so they are parameters: the
* script's files set them to the code's state, and the circuit is reset before the code runs.
.include nodeset_states.control
let code = 0
while const.code <= 63
  .include nodeset_alter.control
  reset
  alter vcode dc = $&const.code
  set tag = r{$&range}_c{$&const.code}
  echo "operating point at $tag"

  * BUFFER
  alter vpb acmag = 1
  ac dec 6 1k 300meg
  let vx = v(vb)
  let ix = -i(vpb)
  wrdata buffer_{$tag}_v.txt vx ix
  alter vpb acmag = 0
  alter ipb acmag = 1
  ac dec 6 1k 300meg
  let vx = v(vb)
  let ix = -i(vpb)
  wrdata buffer_{$tag}_i.txt vx ix
  alter ipb acmag = 0

  * REPLICA
  alter vpr acmag = 1
  ac dec 6 1k 300meg
  let vx = v(x)
  let ix = -i(vpr)
  wrdata replica_{$tag}_v.txt vx ix
  alter vpr acmag = 0
  alter ipr acmag = 1
  ac dec 6 1k 300meg
  let vx = v(x)
  let ix = -i(vpr)
  wrdata replica_{$tag}_i.txt vx ix
  alter ipr acmag = 0

  * Each code's plots are dropped, or the run grows by gigabytes.
  destroy all
  let const.code = const.code + 1
end
.endc
.end
