* Static drain-source voltage of each stacked FET from 4 to 16 mA, at both ends of the choke's DC resistance
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias

VCODE vcode 0 DC 0
VRANGE vrange 0 DC 0

.control
compose settings values 63 116 132 147 163
echo "" > stack.txt

* CHOKE DC RESISTANCE, 0.2 AND 8 OHM
foreach rdc 0.2 8
  alterparam pa_stack rdc = $rdc
  reset
  let index = 0

  * LOW RANGE FULL SCALE, THEN HIGH RANGE CODES 16 32 47 63
  * A setting is 100 times the range bit plus the code.
  while const.index < 5
    let setting = const.settings[const.index]
    let rangebit = floor(setting/100)
    let code = setting - 100*rangebit
    alter vrange dc = $&rangebit
    alter vcode dc = $&code
    op
    let vds1 = v(xpa.d1)
    let vds2 = v(xpa.d2) - v(xpa.d1)
    let vds3 = v(xpa.d3) - v(xpa.d2)
    echo "$rdc $&i(vstack) $&vds1 $&vds2 $&vds3 $&v(vpa_s)" >> stack.txt
    let const.index = const.index + 1
  end
end
.endc
.end
