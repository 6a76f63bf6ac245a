* DAC group currents into the range mirror input, one group switched on at a time

* SUPPLIES AND REFERENCE
VDDA_SRC vdda_s 0 {vdd}
RFVDDA vdda_s vdda 0.5
VPA_SRC vpa_s 0 {vpa}
RFVPA vpa_s vpa 0.5
IREF_SRC iref 0 10u
RIREF iref 0 10meg
CIREF iref 0 1p

* CODE PINS
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 0
VC4 code4 0 0
VC5 code5 0 0
VRANGE range 0 0

* ARRAY, DECODER AND SWITCHES
XARRAY vdda 0 iref u1 u2 u3 u4 u5 u6 u7 b2 b1 b0 ab ar unit_array
XDEC code3 code4 code5 th1 th2 th3 th4 th5 th6 th7 vdda 0 thermo_decoder
XSW1 u1 th1 out 0 vdda 0 steer_switch
XSW2 u2 th2 out 0 vdda 0 steer_switch
XSW3 u3 th3 out 0 vdda 0 steer_switch
XSW4 u4 th4 out 0 vdda 0 steer_switch
XSW5 u5 th5 out 0 vdda 0 steer_switch
XSW6 u6 th6 out 0 vdda 0 steer_switch
XSW7 u7 th7 out 0 vdda 0 steer_switch
XSW8 b2 code2 out 0 vdda 0 steer_switch
XSW9 b1 code1 out 0 vdda 0 steer_switch
XSW10 b0 code0 out 0 vdda 0 steer_switch

* RANGE MIRROR AS THE LOAD
* The VPA side cannot reach the input, so X sits on a source at mid supply.
VIN out in 0
XRANGE in range x ar ipc vdda vpa 0 range_mirror
XBIAS ab vpa vpa ipc vpa vpa vdda vpa 0 bias_mirrors
VX x 0 {vpa/2}

.control
set noaskquit
echo "iref_a $&@iref_src[dc]" > groups.txt

* The unary groups are thermometer coded, so group k is the step from code 8(k-1) to 8k.
foreach code 0 1 2 4 8 16 24 32 40 48 56
  let high = @vdda_src[dc]
  let level0 = high * (floor($code / 1) - 2 * floor($code / 2))
  let level1 = high * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = high * (floor($code / 4) - 2 * floor($code / 8))
  let level3 = high * (floor($code / 8) - 2 * floor($code / 16))
  let level4 = high * (floor($code / 16) - 2 * floor($code / 32))
  let level5 = high * floor($code / 32)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  op
  echo "code$code $&i(vin)" >> groups.txt
  destroy all
end
.endc
.end
