thermometer decoder truth table, generated netlist, all eight codes

* SUPPLY
vsup sup 0 {vdd}
rsup sup sup1 0.5
lsup sup1 vdda 1n

* CODE INPUTS, 100 ns a code, 1 ns edges
vc0 a0 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd})
vc1 a1 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd})
vc2 a2 0 pwl(0 0 400n 0 401n {vdd})
xbuf0 a0 0 0 vdda vdda code0 sky130_fd_sc_hd__buf_2
xbuf1 a1 0 0 vdda vdda code1 sky130_fd_sc_hd__buf_2
xbuf2 a2 0 0 vdda vdda code2 sky130_fd_sc_hd__buf_2

* DUT AND LOADS
xdut code0 code1 code2 t0 t1 t2 t3 t4 t5 t6 vdda 0 thermo_decoder
c0 t0 0 5f
c1 t1 0 5f
c2 t2 0 5f
c3 t3 0 5f
c4 t4 0 5f
c5 t5 0 5f
c6 t6 0 5f

.options method=gear

.control
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(vdda)
tran 0.2n 800n
linearize
let supply = v(vdda)[250]
set failures = 0
foreach code 0 1 2 3 4 5 6 7
  let sample = ($code+0.9)*500
  foreach bit 0 1 2 3 4 5 6
    let level = v(t$bit)[sample]
    let expected = 0
    if $code > $bit
      let expected = supply
    end
    let miss = abs(level-expected) gt 0.1*supply
    let count = $failures+miss
    set failures = "$&count"
  end
end
echo "failures = $failures"
.endc
.end
