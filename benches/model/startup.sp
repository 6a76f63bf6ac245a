* Bias chain start-up after the later supply, VPA first, high range at full scale

* SUPPLIES AND REFERENCE
* VPA ramps from 1 us and VDDA with IREF from 6 us, both over 2 us, so the later supply is up at 8 us.
VDDA_SRC vdda_s 0 PWL(0 0 6u 0 8u {vdd})
RFVDDA vdda_s vdda_f 0.5
LFVDDA vdda_f vdda 1n
VPA_SRC vpa_s 0 PWL(0 0 1u 0 3u {vpa})
RFVPA vpa_s vpa_f 0.5
LFVPA vpa_f vpa 1n
IREF_SRC iref 0 PWL(0 0 6u 0 8u 10u)
RIREF iref 0 10meg
CIREF iref 0 1p
BRANGE range 0 V = v(vdda_s)

* ARRAY AT FULL CODE INTO THE RANGE MIRROR
* Every group feeds the input directly, as code 63 does through its switch. X follows the VPA
* source at 0.7 of it, near its full-scale level in the circuit, and IBUF and IFL get their loads.
XARRAY vdda 0 iref in in in in in in in in in in ab ar unit_array
XBIAS ab 0 ibuf ipc igd ifl vdda vpa 0 bias_mirrors
XRANGE in range x ar ipc vdda vpa 0 range_mirror
EX x 0 vpa_s 0 0.7
RIBUF ibuf vpa 260k
RIFL ifl vpa 1meg

* GUARD WITH ITS LOADS
XGUARD vb vf 0 igd vpa 0 gate_guard
XLAD vpa vb t2 t3 vg2 vg3 0 gate_ladder
XFILT vb vf vg1 0 gate_filter

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save i(ex) v(vb) v(vpa)
tran 10n 20u
let ix = i(ex)
let vb = v(vb)
let vpa = v(vpa)
wrdata startup.txt ix vb vpa
echo "8e-6" > later.txt
.endc
.end
