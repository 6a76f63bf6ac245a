* Loop gain of both loops at every code, 6 and 40 points a decade
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 vb vbfb x xfb stack_bias_core
VCODE vcode 0 DC 0
VRANGE vrange 0 DC 0

* LOOP PROBES
* The same probes and injections as the stability testbench.
VPB vbfb vb DC 0 AC 0
IPB 0 vb DC 0 AC 0
VPR xfb x DC 0 AC 0
IPR 0 x DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
option klu
let code = 0
let rangebit = 0

while const.rangebit < 2
  alter vrange dc = $&const.rangebit
  let const.code = 0
  while const.code < 64
    alter vcode dc = $&const.code
    echo "operating point at r{$&const.rangebit}_c{$&const.code}"

    * COARSE, THEN FINE
    foreach points 6 40
      set density = fine
      if $points < 10
        set density = coarse
      end
      set tag = r{$&const.rangebit}_c{$&const.code}

      alter vpb acmag = 1
      ac dec $points 1k 300meg
      let vx = v(vb)
      let ix = -i(vpb)
      wrdata {$density}_buffer_{$tag}_v.txt vx ix
      alter vpb acmag = 0
      alter ipb acmag = 1
      ac dec $points 1k 300meg
      let vx = v(vb)
      let ix = -i(vpb)
      wrdata {$density}_buffer_{$tag}_i.txt vx ix
      alter ipb acmag = 0

      alter vpr acmag = 1
      ac dec $points 1k 300meg
      let vx = v(x)
      let ix = -i(vpr)
      wrdata {$density}_replica_{$tag}_v.txt vx ix
      alter vpr acmag = 0
      alter ipr acmag = 1
      ac dec $points 1k 300meg
      let vx = v(x)
      let ix = -i(vpr)
      wrdata {$density}_replica_{$tag}_i.txt vx ix
      alter ipr acmag = 0

      destroy all
    end
    let const.code = const.code + 1
  end
  let const.rangebit = const.rangebit + 1
end
.endc
.end
