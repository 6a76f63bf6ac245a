* Stack current, gate voltages and settling against a test current into X

.include design/stack_bias.spice
.include benches/pa_stack.spice

* SUPPLIES AND REFERENCE
VDDA_SRC vdda_s 0 {vdd}
RFVDDA vdda_s vdda 0.5
VPA_SRC vpa_s 0 {vpa}
RFVPA vpa_s vpa_f 0.5
LFVPA vpa_f vpa 1n
IREF_SRC iref 0 10u
RIREF iref 0 10meg
CIREF iref 0 1p

* BIAS FROM THE ARRAY
* The code groups and the range mirror's share go straight to VSS, as into the dump lines.
XARRAY vdda 0 iref 0 0 0 0 0 0 0 0 0 0 ab 0 unit_array
XBIAS ab g ibuf vpa igd ifl vdda vpa 0 bias_mirrors

* TEST CURRENT INTO X
* Low range code 1 to high range full scale, and a full-scale step for the time constant.
IX vpa x PWL(0 0.3u 2u 0.3u 2.001u 252u 12u 252u 12.001u 0.3u 22u 0.3u)

* GATE DRIVE AS IN THE CIRCUIT
XREP x x g d sf t2 t3 mcd ifl dnw vpa 0 replica
XWELLS d sf mcd dnw 0 replica_wells
XBUF g vb vb ibuf vpa 0 buffer
XFILT vb vf vg1 0 gate_filter
XLAD vpa vb t2 t3 vg2 vg3 0 gate_ladder
XGUARD vb vf g igd vpa 0 gate_guard
CWX x 0 30f
CWG g 0 20f
CWVB vb 0 40f
CWVG1 vg1 0 100f
CWVG2 vg2 0 100f
CWVG3 vg3 0 100f

* PA STACK
VSTACK vpa vpa_stack 0
XPA vpa_stack vg1 vg2 vg3 rfin rfout 0 pa_stack
RRFIN rfin 0 50
RRFOUT rfout 0 50

.control
set noaskquit
set wr_singlescale
set wr_vecnames
echo "ix istack vg1 vg2 vg3 vpa" > points.txt

* STATIC POINTS
foreach ix 0.3u 1u 4u 16u 32u 63u 126u 189u 252u
  alter @ix[pwl] = [ 0 $ix 1 $ix ]
  op
  echo "$ix $&i(vstack) $&v(vg1) $&v(vg2) $&v(vg3) $&v(vpa)" >> points.txt
  destroy all
end

* FULL-SCALE STEP
alter @ix[pwl] = [ 0 0.3u 2u 0.3u 2.001u 252u 12u 252u 12.001u 0.3u 22u 0.3u ]
save i(vstack) v(vg1)
tran 5n 22u
let istack = i(vstack)
let vg1 = v(vg1)
wrdata step.txt istack vg1
echo "2e-6 1.2e-5 2.2e-5" > edges.txt
.endc
.end
