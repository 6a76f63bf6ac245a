dac core output compliance, every array output swept 0 to 1.1 V

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup sup1 0.5
lsup sup1 vdda 1n
iref iref 0 10u
rref iref 0 10meg
cref iref 0 1p

* DUT
xarray vdda 0 iref u1 u2 u3 u4 u5 u6 u7 b2 b1 b0 ab ar unit_array

* OUTPUTS HELD AT ONE SWEPT LEVEL
vx x 0 0.75
vu1 u1 x 0
vu2 u2 x 0
vu3 u3 x 0
vu4 u4 x 0
vu5 u5 x 0
vu6 u6 x 0
vu7 u7 x 0
vb2 b2 x 0
vb1 b1 x 0
vb0 b0 x 0
vab ab x 0
var ar x 0

.control
dc vx 0 1.1 0.01

* LARGEST DEVIATION FROM THE CURRENT AT 0.75 V
let worst = 0
foreach name vu1 vu2 vu3 vu4 vu5 vu6 vu7 vb2 vb1 vb0 vab var
  let cur = i($name)
  let ref = cur[75]
  let dev = abs(cur/ref-1)*100
  let top = vecmax(dev)
  echo "compliance_$name = $&top"
  if top > worst
    let worst = top
  end
end
echo "compliance_worst_pct = $&worst"
.endc
.end
