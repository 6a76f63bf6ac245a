* Stack current against the replica current, code by code, in both ranges
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VRANGE vrange 0 DC 0

* CODE STAIRCASE
* The same staircase as the linearity testbench, so each code is read at the same point.
VCODE vcode 0 PWL(0 0 8u 0 8.001u 1 16u 1 16.001u 2 24u 2 24.001u 3 32u 3 32.001u 4 35u 4 35.001u 5
+ 38u 5 38.001u 6 41u 6 41.001u 7 44u 7 44.001u 8 45.5u 8 45.501u 9 47u 9 47.001u 10 48.5u 10
+ 48.501u 11 50u 11 50.001u 12 51.5u 12 51.501u 13 53u 13 53.001u 14 54.5u 14 54.501u 15 56u 15
+ 56.001u 16 57.5u 16 57.501u 17 59u 17 59.001u 18 60.5u 18 60.501u 19 62u 19 62.001u 20 63.5u 20
+ 63.501u 21 65u 21 65.001u 22 66.5u 22 66.501u 23 68u 23 68.001u 24 69.5u 24 69.501u 25 71u 25
+ 71.001u 26 72.5u 26 72.501u 27 74u 27 74.001u 28 75.5u 28 75.501u 29 77u 29 77.001u 30 78.5u 30
+ 78.501u 31 80u 31 80.001u 32 81.5u 32 81.501u 33 83u 33 83.001u 34 84.5u 34 84.501u 35 86u 35
+ 86.001u 36 87.5u 36 87.501u 37 89u 37 89.001u 38 90.5u 38 90.501u 39 92u 39 92.001u 40 93.5u 40
+ 93.501u 41 95u 41 95.001u 42 96.5u 42 96.501u 43 98u 43 98.001u 44 99.5u 44 99.501u 45 101u 45
+ 101.001u 46 102.5u 46 102.501u 47 104u 47 104.001u 48 105.5u 48 105.501u 49 107u 49 107.001u 50
+ 108.5u 50 108.501u 51 110u 51 110.001u 52 111.5u 52 111.501u 53 113u 53 113.001u 54 114.5u 54
+ 114.501u 55 116u 55 116.001u 56 117.5u 56 117.501u 57 119u 57 119.001u 58 120.5u 58 120.501u 59
+ 122u 59 122.001u 60 123.5u 60 123.501u 61 125u 61 125.001u 62 126.5u 62 126.501u 63)


.control
save i(vstack) v(vg1) v(xdut.xcore.g) @m.xdut.xcore.xrep.xmr.msky130_fd_pr__nfet_01v8[id]

foreach rangebit 0 1
  alter vrange dc = $rangebit
  tran 100n 128u

  * MEANS AT THE END OF EACH CODE
  let stack = vector(64)
  let replica = vector(64)
  let gate = vector(64)
  let input = vector(64)
  let k = 0
  while k < 64
    let stop = 44e-6 + 1.5e-6*(k - 7)
    if k < 8
      let stop = 32e-6 + 3e-6*(k - 3)
    end
    if k < 4
      let stop = 8e-6*(k + 1)
    end
    let start = stop - 0.2e-6
    let istack = -1
    let imr = -1
    let vgate = -1
    let vinput = -1
    meas tran istack avg i(vstack) from=$&start to=$&stop
    meas tran imr avg @m.xdut.xcore.xrep.xmr.msky130_fd_pr__nfet_01v8[id] from=$&start to=$&stop
    meas tran vgate avg v(vg1) from=$&start to=$&stop
    meas tran vinput avg v(xdut.xcore.g) from=$&start to=$&stop
    if vinput < 0
      echo "code $&k: a measure failed"
      quit 1
    end
    let stack[k] = istack
    let replica[k] = 64*imr
    let gate[k] = vgate
    let input[k] = vinput
    let k = k + 1
  end

  * INL OF THE STACK AND OF 64 TIMES THE REPLICA
  let lsb = (stack[63] - stack[0])/63
  let lsbr = (replica[63] - replica[0])/63
  let inl = (stack - stack[0])/lsb - vector(64)
  let inlr = (replica - replica[0])/lsbr - vector(64)
  let ratio = 100*(stack/replica - 1)
  let offset = 1000*(gate - input)
  echo "range $rangebit: code, stack mA, 64 x replica mA, stack over 64 x replica - 1 (%), VG1 mV, G mV, VG1 - G mV, INL of the stack and of 64 x replica (LSB)"
  let k = 0
  while k < 64
    let a = 1000*stack[k]
    let b = 1000*replica[k]
    let c = ratio[k]
    let d = 1000*gate[k]
    let e = 1000*input[k]
    let f = offset[k]
    let g = inl[k]
    let h = inlr[k]
    echo "$&k $&a $&b $&c $&d $&e $&f $&g $&h"
    let k = k + 1
  end

  * FIGURES
  let worst = vecmax(abs(inl))
  let worstr = vecmax(abs(inlr))
  let span = vecmax(ratio[4,63]) - vecmin(ratio[4,63])
  let drift = vecmax(offset) - vecmin(offset)
  let full = 1000*stack[63]
  if $rangebit = 0
    echo "inl_low_lsb = $&worst"
    echo "replica_inl_low_lsb = $&worstr"
    echo "ratio_span_low_pct = $&span"
    echo "gate_offset_span_low_mv = $&drift"
    echo "fs_low_ma = $&full"
  else
    echo "inl_high_lsb = $&worst"
    echo "replica_inl_high_lsb = $&worstr"
    echo "ratio_span_high_pct = $&span"
    echo "gate_offset_span_high_mv = $&drift"
    echo "fs_high_ma = $&full"
  end
  destroy all
end
.endc
.end
