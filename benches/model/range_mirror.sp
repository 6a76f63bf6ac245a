* Range mirror gain and offset in both ranges against a test current at its input

.include design/stack_bias.spice
.include benches/pa_stack.spice

* SUPPLIES AND REFERENCE
VDDA_SRC vdda_s 0 {vdd}
RFVDDA vdda_s vdda 0.5
VPA_SRC vpa_s 0 {vpa}
RFVPA vpa_s vpa 0.5
IREF_SRC iref 0 10u
RIREF iref 0 10meg
CIREF iref 0 1p
VRANGE range 0 0

* MIRROR AND ITS BIASES
* The code groups go straight to VSS, as into the dump lines. The test current stands in for them.
XARRAY vdda 0 iref 0 0 0 0 0 0 0 0 0 0 ab ar unit_array
XBIAS ab g ibuf ipc igd ifl vdda vpa 0 bias_mirrors
IIN 0 in 0
XRANGE in range xm ar ipc vdda vpa 0 range_mirror
VXM xm x 0

* X LOADED AS IN THE CIRCUIT
XREP x x g d sf t2 t3 mcd ifl dnw vpa 0 replica
XWELLS d sf mcd dnw 0 replica_wells
XBUF g vb vb ibuf vpa 0 buffer
XFILT vb vf vg1 0 gate_filter
XLAD vpa vb t2 t3 vg2 vg3 0 gate_ladder
XGUARD vb vf g igd vpa 0 gate_guard
VSTACK vpa vpa_stack 0
XPA vpa_stack vg1 vg2 vg3 rfin rfout 0 pa_stack
RRFIN rfin 0 50
RRFOUT rfout 0 50

.control
set noaskquit
echo "range iin ix" > points.txt
foreach rangebit 0 1
  let level = @vdda_src[dc] * $rangebit
  alter vrange dc = $&level
  foreach iin 0 0.25u 1u 4u 8u 12u 15.75u
    alter iin dc = $iin
    op
    echo "$rangebit $iin $&i(vxm)" >> points.txt
    destroy all
  end
end
.endc
.end
