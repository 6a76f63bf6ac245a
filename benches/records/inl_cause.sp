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
.include benches/staircase.spice

.control
save i(vstack) v(vg1) v(xdut.xcore.g) @m.xdut.xcore.xrep.xmr.msky130_fd_pr__nfet_01v8[id]

foreach rangebit 0 1
  alter vrange dc = $rangebit
  tran 100n $&staircase_end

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
    * A code's bits change in the middle of its 50 ns edge.
    let stop = stop + 25e-9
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
