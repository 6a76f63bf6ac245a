range_mirror supply states, stress on 1.8 V devices

* SUPPLIES
vddsrc vddfeed 0 {vdd}
rdd vddfeed vddl 0.5
ldd vddl vdda 1n
vpasrc vpafeed 0 {vpa}
rpa vpafeed vpal 0.5
lpa vpal vpa 1n

* INPUTS AND LOAD
iin 0 in 15.75u
iar 0 ar 1u
iipc ipc 0 16u
rrange range vdda 1k
vx x 0 1.4

xdut in range x ar ipc vdda vpa 0 range_mirror

.control
set noaskquit
* states: VDDA off with VPA at 3.6, VPA off with VDDA at 1.98, reference open, normal
foreach state 1 2 3 4
  if $state = 1
    alter @vddsrc[dc] = 0
    alter @vpasrc[dc] = 3.6
    alter @iin[dc] = 0
    alter @iar[dc] = 0
    alter @iipc[dc] = 0
    alter @vx[dc] = 3.6
  end
  if $state = 2
    alter @vddsrc[dc] = 1.98
    alter @vpasrc[dc] = 0
    alter @iin[dc] = 15.75u
    alter @iar[dc] = 1u
    alter @vx[dc] = 0
  end
  if $state = 3
    alter @vpasrc[dc] = 3.6
    alter @iin[dc] = 0
    alter @iar[dc] = 0
    alter @vx[dc] = 3.6
  end
  if $state = 4
    alter @iin[dc] = 15.75u
    alter @iar[dc] = 1u
    alter @iipc[dc] = 16u
    alter @vx[dc] = 1.4
  end
  op
  let worst = 0
  let s = vector(5)
  let s[0] = abs(v(xdut.rangeb)-v(range))
  let s[1] = abs(v(xdut.rangeb)-0)
  let s[2] = abs(v(xdut.rangeb)-0)
  let s[3] = abs(v(range)-0)
  let s[4] = abs(v(range)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.rangeb)-v(range))
  let s[1] = abs(v(xdut.rangeb)-v(vdda))
  let s[2] = abs(v(xdut.rangeb)-v(vdda))
  let s[3] = abs(v(range)-v(vdda))
  let s[4] = abs(v(range)-v(vdda))
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(4)
  let s[0] = abs(v(ar)-0)
  let s[1] = abs(v(ar)-0)
  let s[2] = abs(v(ar)-0)
  let s[3] = abs(v(ar)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.pm)-v(ar))
  let s[1] = abs(v(xdut.pm)-0)
  let s[2] = abs(v(xdut.pm)-0)
  let s[3] = abs(v(ar)-0)
  let s[4] = abs(v(ar)-0)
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
  let s[0] = abs(v(xdut.vcn)-v(xdut.pm))
  let s[1] = abs(v(xdut.vcn)-v(vdda))
  let s[2] = abs(v(xdut.vcn)-v(vdda))
  let s[3] = abs(v(xdut.pm)-v(vdda))
  let s[4] = abs(v(xdut.pm)-v(vdda))
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.nb)-v(xdut.vcn))
  let s[1] = abs(v(xdut.nb)-0)
  let s[2] = abs(v(xdut.nb)-0)
  let s[3] = abs(v(xdut.vcn)-0)
  let s[4] = abs(v(xdut.vcn)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(6)
  let s[0] = abs(v(xdut.vcn)-v(range))
  let s[1] = abs(v(xdut.vcn)-v(xdut.cashi))
  let s[2] = abs(v(xdut.vcn)-0)
  let s[3] = abs(v(range)-v(xdut.cashi))
  let s[4] = abs(v(range)-0)
  let s[5] = abs(v(xdut.cashi)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(6)
  let s[0] = abs(v(xdut.vcn)-v(xdut.rangeb))
  let s[1] = abs(v(xdut.vcn)-v(xdut.cashi))
  let s[2] = abs(v(xdut.vcn)-v(vdda))
  let s[3] = abs(v(xdut.rangeb)-v(xdut.cashi))
  let s[4] = abs(v(xdut.rangeb)-v(vdda))
  let s[5] = abs(v(xdut.cashi)-v(vdda))
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.cashi)-v(xdut.rangeb))
  let s[1] = abs(v(xdut.cashi)-0)
  let s[2] = abs(v(xdut.cashi)-0)
  let s[3] = abs(v(xdut.rangeb)-0)
  let s[4] = abs(v(xdut.rangeb)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.ni)-v(in))
  let s[1] = abs(v(xdut.ni)-0)
  let s[2] = abs(v(xdut.ni)-0)
  let s[3] = abs(v(in)-0)
  let s[4] = abs(v(in)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.n1)-v(in))
  let s[1] = abs(v(xdut.n1)-0)
  let s[2] = abs(v(xdut.n1)-0)
  let s[3] = abs(v(in)-0)
  let s[4] = abs(v(in)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.n2)-v(in))
  let s[1] = abs(v(xdut.n2)-0)
  let s[2] = abs(v(xdut.n2)-0)
  let s[3] = abs(v(in)-0)
  let s[4] = abs(v(in)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.n3)-v(in))
  let s[1] = abs(v(xdut.n3)-0)
  let s[2] = abs(v(xdut.n3)-0)
  let s[3] = abs(v(in)-0)
  let s[4] = abs(v(in)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  let s = vector(5)
  let s[0] = abs(v(xdut.n4)-v(in))
  let s[1] = abs(v(xdut.n4)-0)
  let s[2] = abs(v(xdut.n4)-0)
  let s[3] = abs(v(in)-0)
  let s[4] = abs(v(in)-0)
  let m = vecmax(s)
  if m > worst
    let worst = m
  end
  echo "stress_state$state = $&worst"
  echo "nodes_state$state in=$&v(in) ar=$&v(ar) ipc=$&v(ipc) vcn=$&v(xdut.vcn) np=$&v(xdut.np) n1=$&v(xdut.n1) n2=$&v(xdut.n2) ni=$&v(xdut.ni)"
end
.endc
.end
