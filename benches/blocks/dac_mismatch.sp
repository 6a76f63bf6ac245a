dac core unit currents under mismatch, outputs held at 0.75 V

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup sup1 0.5
lsup sup1 vdda 1n
iref iref 0 10u
rref iref 0 10meg
cref iref 0 1p

* DUT
xarray vdda 0 iref u1 u2 u3 u4 u5 u6 u7 b2 b1 b0 ab ar unit_array

* OUTPUTS
vu1 u1 0 0.75
vu2 u2 0 0.75
vu3 u3 0 0.75
vu4 u4 0 0.75
vu5 u5 0 0.75
vu6 u6 0 0.75
vu7 u7 0 0.75
vb2 b2 0 0.75
vb1 b1 0 0.75
vb0 b0 0 0.75
vab ab 0 1.0
var ar 0 1.1

.control
op

* AGAINST NOMINAL
let fs = i(vu1)+i(vu2)+i(vu3)+i(vu4)+i(vu5)+i(vu6)+i(vu7)+i(vb2)+i(vb1)+i(vb0)
let lsb = fs/63
let x = 100*(fs/15.75u-1)
echo "fs_error_pct = $&x"
let x = 100*(i(vb0)/0.25u-1)
echo "unit_error_pct = $&x"
let x = 100*(i(vab)/8u-1)
echo "ab_error_pct = $&x"
let x = 100*(i(var)/1u-1)
echo "ar_error_pct = $&x"

* AGAINST THE SAMPLE'S OWN LSB
let x = 100*(i(vb0)/lsb-1)
echo "unit_vs_lsb_pct = $&x"
let x = 100*(i(vu1)/(8*lsb)-1)
echo "u1_vs_lsb_pct = $&x"
let x = 100*(i(vu4)/(8*lsb)-1)
echo "u4_vs_lsb_pct = $&x"

* DNL AT THE 7-TO-8 AND 31-TO-32 CARRIES
let low = i(vb2)+i(vb1)+i(vb0)
let x = (i(vu1)-low)/lsb-1
echo "dnl_8_lsb = $&x"
let x = (i(vu4)-low)/lsb-1
echo "dnl_32_lsb = $&x"
.endc
.end
