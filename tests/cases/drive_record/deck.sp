* Deck with a tone, one run and one window
.control
alter @vrf[sin] = [ 0 0.8934 2.4e9 10e-9 ]
tran 10p 1.2u 0 10p
meas tran idle avg v(vg1) from=0 to=10n
meas tran driven avg v(xdut.vb) from=1.1u to=1.2u
.endc
.end
