* Unit array alone: group currents and DNL of the code sums, outputs held at the range mirror input
VDDA_SRC vdda_s 0 {vdd}
RFVDDA vdda_s vdda_f 0.5
LFVDDA vdda_f vdda 1n

* REFERENCE, AS IN THE RIG
IREF_SRC iref 0 10u
RIREF iref 0 10meg
CIREF iref 0 1p

XDUT vdda 0 iref u1 u2 u3 u4 u5 u6 u7 b2 b1 b0 ab ar unit_array

* OUTPUT VOLTAGES
* Node OUT at code 32 and the AB and AR taps, from operating points of the whole circuit
* (schematic) at tt, ss_cold and ff_hot. The corner is told by its supply.
.param vout = {vdd < 1.71 ? 0.674 : vdd > 1.89 ? 0.572 : 0.618}
.param vab = {vdd < 1.71 ? 0.618 : vdd > 1.89 ? 0.496 : 0.552}
.param var = {vdd < 1.71 ? 0.792 : vdd > 1.89 ? 0.698 : 0.742}
VU1 u1 0 {vout}
VU2 u2 0 {vout}
VU3 u3 0 {vout}
VU4 u4 0 {vout}
VU5 u5 0 {vout}
VU6 u6 0 {vout}
VU7 u7 0 {vout}
VB2 b2 0 {vout}
VB1 b1 0 {vout}
VB0 b0 0 {vout}
VAB ab 0 {vab}
VAR ar 0 {var}

.control
op

* CODE SUMS
* unary[t] holds the first t thermometer groups, binary[b] the binary units of b.
let unary = vector(8)
let unary[0] = 0
let unary[1] = i(vu1)
let unary[2] = unary[1] + i(vu2)
let unary[3] = unary[2] + i(vu3)
let unary[4] = unary[3] + i(vu4)
let unary[5] = unary[4] + i(vu5)
let unary[6] = unary[5] + i(vu6)
let unary[7] = unary[6] + i(vu7)
let binary = vector(8)
let binary[0] = 0
let binary[1] = i(vb0)
let binary[2] = i(vb1)
let binary[3] = i(vb1) + i(vb0)
let binary[4] = i(vb2)
let binary[5] = i(vb2) + i(vb0)
let binary[6] = i(vb2) + i(vb1)
let binary[7] = i(vb2) + i(vb1) + i(vb0)

* DNL OVER EVERY CODE
let full_scale = unary[7] + binary[7]
let lsb = full_scale / 63
let worst = 0
let worst_code = 0
let previous = 0
let code = 1
while code < 64
  let high = floor(code / 8)
  let current = unary[high] + binary[code - 8 * high]
  let step = (current - previous) / lsb - 1
  if abs(step) > worst
    let worst = abs(step)
    let worst_code = code
  end
  let previous = current
  let code = code + 1
end

let held = v(u1)
echo "out_v = $&held"
echo "dnl_lsb = $&worst"
echo "dnl_code = $&worst_code"
let full_scale = full_scale * 1e6
echo "fs_ua = $&full_scale"
.endc
.end
