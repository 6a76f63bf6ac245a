* Deck whose window ends after the run
.control
alter @vrf[sin] = [ 0 0.8934 2.4e9 10e-9 ]
tran 10p 1.0u 0 10p
meas tran driven avg v(xdut.vb) from=1.1u to=1.2u
.endc
.end
