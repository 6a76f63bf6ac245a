buffer loop gain, VPA rejection and input capacitance

* LOAD
.subckt buffer_load out vg1 vpa vss
xlad1 vpa lad1 vss sky130_fd_pr__res_high_po w=1.41 l=141
xlad2 lad1 lad2 vss sky130_fd_pr__res_high_po w=1.41 l=141
xlad3 lad2 lad3 vss sky130_fd_pr__res_high_po w=1.41 l=141
xlad4 lad3 out vss sky130_fd_pr__res_high_po w=1.41 l=141
xrf out vf vss sky130_fd_pr__res_high_po w=1.41 l=156
xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=66.9 l=66.9
xriso vf vg1 vss sky130_fd_pr__res_high_po w=1.41 l=87
xcgate vg1 vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcrf vg1 rfc sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrrf rfc vss vss sky130_fd_pr__res_high_po w=10 l=0.2
.ends

* SUPPLY FEED
.subckt buffer_feed vpa vss ripple=0
vsup sup vss dc {vpa} ac {ripple}
rsup sup mid 0.5
lsup mid vpa 1n
.ends

* TIAN PROBE PAIR
* Copy a injects a series voltage and copy b a shunt current between OUT and INM.
.subckt buffer_stb vss level=0.5
vinp inp vss {level}
xfa vpaa vss buffer_feed
xa inp inma outa biasa vpaa vss buffer
vinj outa inma dc 0 ac 1
ibiasa biasa vss 5u
xla outa vga vpaa vss buffer_load
xfb vpab vss buffer_feed
xb inp inmb outb biasb vpab vss buffer
vprb outb inmb dc 0
iinj vss inmb dc 0 ac 1
ibiasb biasb vss 5u
xlb outb vgb vpab vss buffer_load
.ends

xs0p25 0 buffer_stb level=0.25
xs0p3 0 buffer_stb level=0.3
xs0p4 0 buffer_stb level=0.4
xs0p5 0 buffer_stb level=0.5
xs0p6 0 buffer_stb level=0.6
xs0p7 0 buffer_stb level=0.7
xs0p8 0 buffer_stb level=0.8
xs0p95 0 buffer_stb level=0.95

* INPUT CAPACITANCE
vinc inc 0 dc 0.5 ac 1
xfc vpac 0 buffer_feed
xc inc outc outc biasc vpac 0 buffer
ibiasc biasc 0 5u
xlc outc vgc vpac 0 buffer_load

* VPA REJECTION
vinr inr 0 0.5
xfr vpar 0 buffer_feed ripple=1
xr inr outr outr biasr vpar 0 buffer
ibiasr biasr 0 5u
xlr outr vgr vpar 0 buffer_load

.control
ac dec 40 100 1g
let pmmin = 1000
let gmmin = 1000
let fcmin = 1e12
let fcmax = 0
foreach k 0p25 0p3 0p4 0p5 0p6 0p7 0p8 0p95
  set inma = "xs{$k}.inma"
  set inmb = "xs{$k}.inmb"
  set vinj = "v.xs{$k}.vinj"
  set vprb = "v.xs{$k}.vprb"
  let nn = 2*(i($vprb)*v($inma) - i($vinj)*v($inmb)) + v($inma) + i($vprb)
  let tl = -nn/(nn+1)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let fc = -1
  let ph = -1000
  meas ac fc when tdb=0
  meas ac ph find tph at=fc
  let gmv = -1000
  meas ac gmv find tdb when tph=-180
  let gm = -gmv
  if gm < gmmin
    let gmmin = gm
  end
  let dcg = -1000
  meas ac dcg find tdb at=100
  let pm = 180 + ph
  if fc < 0
    let pm = -1
  end
  let fcm = fc/1e6
  echo "level $k V: dc gain $&dcg dB, crossover $&fcm MHz, margin $&pm deg, gain margin $&gm dB"
  if pm < pmmin
    let pmmin = pm
  end
  if fc < fcmin
    let fcmin = fc
  end
  if fc > fcmax
    let fcmax = fc
  end
end
let fcmin = fcmin/1e6
let fcmax = fcmax/1e6
echo "pm_min_deg = $&pmmin"
echo "gm_min_db = $&gmmin"
echo "fc_min_mhz = $&fcmin"
echo "fc_max_mhz = $&fcmax"
let rej = -db(v(outr))
let rejg = -db(v(vgr))
meas ac vpa_rejection_1mhz_db find rej at=1e6
meas ac vpa_rejection_vg1_1mhz_db find rejg at=1e6
let cin = -imag(i(vinc))/(2*pi*frequency)*1e15
meas ac input_cap_ff find cin at=1e5
.endc
.end
