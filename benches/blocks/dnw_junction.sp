Deep n-well junctions against their hand capacitance
.include design/stack_bias.spice

* UNIT CHECK
* Each kit diode alone at zero bias, so a 1 V AC drive gives its capacitance as current over omega.
VA1 a1 0 DC 0 AC 1
VA2 a2 0 DC 0 AC 1
VA3 a3 0 DC 0 AC 1
VA4 a4 0 DC 0 AC 1
XAREA a1 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=0.001
XPERIM a2 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=100
XSUBAREA a3 0 sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=0.001
XSUBPERIM a4 0 sky130_fd_pr__model__parasitic__diode_ps2dn area=0.001 perim=100

* REPLICA WELLS AT THEIR BIAS
* D near FET1's drain, MCD near FET2's, SF near its full-scale level and the tie at VPA. Each node is
* driven alone.
VD d 0 DC {vpa/3} AC 0
VMCD mcd 0 DC {2*vpa/3} AC 0
VSF sf 0 DC 1.3 AC 0
VDNW dnw 0 DC {vpa} AC 0
XWELLS d sf mcd dnw 0 replica_wells

.control
ac lin 1 1meg 1meg
let pw_area_ff = -imag(i(va1))/(2*pi*1e6)*1e15
let pw_perim_ff = -imag(i(va2))/(2*pi*1e6)*1e15
let ps_area_ff = -imag(i(va3))/(2*pi*1e6)*1e15
let ps_perim_ff = -imag(i(va4))/(2*pi*1e6)*1e15
echo "pw2dn_area_ff_per_100um2 = $&pw_area_ff"
echo "pw2dn_perim_ff_per_100um = $&pw_perim_ff"
echo "ps2dn_area_ff_per_100um2 = $&ps_area_ff"
echo "ps2dn_perim_ff_per_100um = $&ps_perim_ff"

alter @vd[acmag] = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vd))/(2*pi*1e6)*1e15
echo "d_cap_ff = $&cap"
alter @vd[acmag] = 0

alter @vmcd[acmag] = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vmcd))/(2*pi*1e6)*1e15
echo "mcd_cap_ff = $&cap"
alter @vmcd[acmag] = 0

alter @vsf[acmag] = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vsf))/(2*pi*1e6)*1e15
echo "sf_cap_ff = $&cap"
alter @vsf[acmag] = 0

alter @vdnw[acmag] = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vdnw))/(2*pi*1e6)*1e15
echo "dnw_cap_ff = $&cap"
alter @vdnw[acmag] = 0

op
let leak_d = i(vd)*1e12
let leak_mcd = i(vmcd)*1e12
let leak_sf = i(vsf)*1e12
let leak_dnw = -i(vdnw)*1e12
echo "d_leak_pa = $&leak_d"
echo "mcd_leak_pa = $&leak_mcd"
echo "sf_leak_pa = $&leak_sf"
echo "dnw_leak_pa = $&leak_dnw"
.endc
.end
