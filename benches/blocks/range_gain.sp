range_mirror gain, compliance, input voltage and bias current

* SUPPLIES
vddsrc vddfeed 0 {vdd}
rdd vddfeed vddl 0.5
ldd vddl vdda 1n
vpasrc vpafeed 0 {vpa}
rpa vpafeed vpal 0.5
lpa vpal vpa 1n

* INPUTS AND LOAD
iin 0 in 0
iar 0 ar 1u
iipc ipc 0 16u
vrange range 0 0
vx x 0 1.4

xdut in range x ar ipc vdda vpa 0 range_mirror

.control
set noaskquit

* BIAS AT CODE 0
op
let bias_ua = (-i(vddsrc) - i(vpasrc) + 1u) * 1e6
echo "bias_ua = $&bias_ua"
let vddv = v(vddfeed)
set vdd_value = "$&vddv"
let xmax = v(vpafeed) - 0.36
set xmax = "$&xmax"

foreach rng 0 1
  if $rng = 1
    set range = high
    alter @vrange[dc] = $vdd_value
    set ideal = 16
  else
    set range = low
    alter @vrange[dc] = 0
    set ideal = 4
  end

* CODES AT X = 1.4 V
  foreach code 63 32 8 1
    let iinv = $code * 0.25e-6
    alter @iin[dc] = $&iinv
    alter @vx[dc] = 1.4
    op
    let iinv = $code * 0.25e-6
    let gain = i(vx) / iinv
    let nout = @m.xdut.xc1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xc2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xc3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xc4.msky130_fd_pr__nfet_g5v0d10v5[id]
    let nmos_err = abs(nout / iinv / ($ideal / 4) - 1) * 100
    let pmos_err = abs(i(vx) / nout / 4 - 1) * 100
    let gain_err = abs(gain / $ideal - 1) * 100
    echo "gain_err_pct_$range$code = $&gain_err"
    echo "nmos_err_pct_$range$code = $&nmos_err"
    echo "pmos_err_pct_$range$code = $&pmos_err"
    if $code = 63
      set gain_fs = "$&gain"
      set nout_fs = "$&nout"
      echo "in_fs_v_$range = $&v(in)"
      echo "ar_v_$range = $&v(ar)"
      echo "ipc_v_$range = $&v(ipc)"
      let pvsd = v(vpa) - v(xdut.p1)
      echo "nmos_main_vds_v_$range = $&v(xdut.n1)"
      echo "pmos_main_vsd_v_$range = $&pvsd"
    else
      let rel = abs(gain / $gain_fs - 1) * 100
      echo "gain_vs_fs_pct_$range$code = $&rel"
    end
  end

* FULL SCALE OVER THE X RANGE
  alter @iin[dc] = 15.75e-6
  dc vx 1.4 $xmax 0.01
  let ix = i(vx)
  let compliance = vecmax(abs(ix / ix[0] - 1)) * 100
  let pmos_err_max = vecmax(abs(ix / $nout_fs / 4 - 1)) * 100
  let gain_err_max = vecmax(abs(ix / 15.75e-6 / $ideal - 1)) * 100
  echo "compliance_pct_$range = $&compliance"
  echo "pmos_err_max_pct_$range = $&pmos_err_max"
  echo "gain_err_max_pct_$range = $&gain_err_max"
end
.endc
.end
