* Stack current at every code of both ranges, each code held four times as long as in the linearity testbench
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias
VRANGE vrange 0 DC 0

* CODE STAIRCASE
* 32 us for codes 0 to 3, 12 us to code 7 and 6 us a code after that. A quarter of each hold is the
* linearity testbench's dwell, so the first read of a code lands where CI reads it.
VCODE vcode 0 PWL(0 0 32u 0 32.001u 1 64u 1 64.001u 2 96u 2 96.001u 3 128u 3 128.001u 4 140u 4
+ 140.001u 5 152u 5 152.001u 6 164u 6 164.001u 7 176u 7 176.001u 8 182u 8 182.001u 9 188u 9 188.001u
+ 10 194u 10 194.001u 11 200u 11 200.001u 12 206u 12 206.001u 13 212u 13 212.001u 14 218u 14
+ 218.001u 15 224u 15 224.001u 16 230u 16 230.001u 17 236u 17 236.001u 18 242u 18 242.001u 19 248u
+ 19 248.001u 20 254u 20 254.001u 21 260u 21 260.001u 22 266u 22 266.001u 23 272u 23 272.001u 24
+ 278u 24 278.001u 25 284u 25 284.001u 26 290u 26 290.001u 27 296u 27 296.001u 28 302u 28 302.001u
+ 29 308u 29 308.001u 30 314u 30 314.001u 31 320u 31 320.001u 32 326u 32 326.001u 33 332u 33
+ 332.001u 34 338u 34 338.001u 35 344u 35 344.001u 36 350u 36 350.001u 37 356u 37 356.001u 38 362u
+ 38 362.001u 39 368u 39 368.001u 40 374u 40 374.001u 41 380u 41 380.001u 42 386u 42 386.001u 43
+ 392u 43 392.001u 44 398u 44 398.001u 45 404u 45 404.001u 46 410u 46 410.001u 47 416u 47 416.001u
+ 48 422u 48 422.001u 49 428u 49 428.001u 50 434u 50 434.001u 51 440u 51 440.001u 52 446u 52
+ 446.001u 53 452u 53 452.001u 54 458u 54 458.001u 55 464u 55 464.001u 56 470u 56 470.001u 57 476u
+ 57 476.001u 58 482u 58 482.001u 59 488u 59 488.001u 60 494u 60 494.001u 61 500u 61 500.001u 62
+ 506u 62 506.001u 63)

.control
set wr_singlescale
set wr_vecnames
save i(vstack) v(vcode)

* LOW RANGE, THEN HIGH RANGE
foreach rangebit 0 1
  alter vrange dc = $rangebit
  tran 100n 512u
  let istack = i(vstack)
  let code = v(vcode)
  wrdata dwell_{$rangebit}.txt code istack
  destroy all
end
.endc
.end
