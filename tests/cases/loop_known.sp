* Known two-pole loop, T = 100 / ((1 + f/1k) (1 + f/1M)), probed as the testbenches probe
E1 n1 0 y 0 -100
R1 n1 n2 1k
C1 n2 0 159.1549n
E2 n3 0 n2 0 1
R2 n3 x 1k
C2 x 0 159.1549p
VPROBE y x DC 0 AC 1
IPROBE 0 x DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1e9
let vx = v(x)
let ix = -i(vprobe)
wrdata loop_v.txt vx ix
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 1e9
let vx = v(x)
let ix = -i(vprobe)
wrdata loop_i.txt vx ix
.endc
.end
