bias_mirrors supply states, stress on 1.8 V devices

* SUPPLIES
vddsrc vddfeed 0 {vdd}
rdd vddfeed vddl 0.5
ldd vddl vdda 1n
vpasrc vpafeed 0 {vpa}
rpa vpafeed vpal 0.5
lpa vpal vpa 1n

* REFERENCE, EVERY SINK PULLED UP TO VPA
iab 0 ab 8u
rls vpa ls 1meg
rbuf vpa buf 1meg
rpc vpa pc 1meg
rgd vpa gd 1meg
rfl vpa fl 1meg

xdut ab ls buf pc gd fl vdda vpa 0 bias_mirrors

.control
set noaskquit
* states: VDDA off with VPA at 3.6, VPA off with VDDA at 1.98, reference open, normal
foreach state 1 2 3 4
  if $state = 1
    alter @vddsrc[dc] = 0
    alter @vpasrc[dc] = 3.6
    alter @iab[dc] = 0
  end
  if $state = 2
    alter @vddsrc[dc] = 1.98
    alter @vpasrc[dc] = 0
    alter @iab[dc] = 8u
  end
  if $state = 3
    alter @vpasrc[dc] = 3.6
    alter @iab[dc] = 0
  end
  if $state = 4
    alter @iab[dc] = 8u
  end
  op
  let worst = 0
  let s = vector(5)
  let s[0] = abs(v(xdut.pm)-v(ab))
  let s[1] = abs(v(xdut.pm)-0)
  let s[2] = abs(v(xdut.pm)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(4)
  let s[0] = abs(v(xdut.pm)-v(vdda))
  let s[1] = abs(v(xdut.pm)-v(vdda))
  let s[2] = abs(v(xdut.pm)-v(vdda))
  let s[3] = abs(v(xdut.pm)-v(vdda))
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.vcb)-v(xdut.pm))
  let s[1] = abs(v(xdut.vcb)-v(vdda))
  let s[2] = abs(v(xdut.vcb)-v(vdda))
  let s[3] = abs(v(xdut.pm)-v(vdda))
  let s[4] = abs(v(xdut.pm)-v(vdda))
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.nb)-v(ab))
  let s[1] = abs(v(xdut.nb)-0)
  let s[2] = abs(v(xdut.nb)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.nab)-v(ab))
  let s[1] = abs(v(xdut.nab)-0)
  let s[2] = abs(v(xdut.nab)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.nls)-v(ab))
  let s[1] = abs(v(xdut.nls)-0)
  let s[2] = abs(v(xdut.nls)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.nbuf)-v(ab))
  let s[1] = abs(v(xdut.nbuf)-0)
  let s[2] = abs(v(xdut.nbuf)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.npc)-v(ab))
  let s[1] = abs(v(xdut.npc)-0)
  let s[2] = abs(v(xdut.npc)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.ngd)-v(ab))
  let s[1] = abs(v(xdut.ngd)-0)
  let s[2] = abs(v(xdut.ngd)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.nfl)-v(ab))
  let s[1] = abs(v(xdut.nfl)-0)
  let s[2] = abs(v(xdut.nfl)-0)
  let s[3] = abs(v(ab)-0)
  let s[4] = abs(v(ab)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  echo "stress_state$state = $&worst"
  echo "nodes_state$state ab=$&v(ab) vcb=$&v(xdut.vcb) nls=$&v(xdut.nls) ngd=$&v(xdut.ngd) ls=$&v(ls) gd=$&v(gd)"
end
.endc
.end
