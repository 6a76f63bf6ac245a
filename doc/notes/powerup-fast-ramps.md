# Power-up with fast ramps and the reference alive

The power-up testbench covers both supply orders with IREF alive and the DAC at full scale of the
high range, with 1 us and 1 ms ramps. In these three cases VPA rises to 3.6 V whatever the corner,
because the corners tie the slow devices to the low PA supply. In the 1 us cases two thin devices
went past 1.98 V (schematic, `signoff sim signoff/stack_bias.toml powerup --corner C`, commit
0f59797 with the new cases):

| Device | Case | tt | ss_cold |
|---|---|---|---|
| xbt of the range mirror, VDS | VDDA first, 1 us ramps | 3.10 V | 2.96 V |
| xbt of the range mirror, VDS | VPA first, 1 us ramps | 3.07 V | 2.95 V |
| MC of the replica, VDS | VDDA first, 1 us ramps | 2.17 V | 2.38 V |
| MC of the replica, VDS | VPA first, 1 us ramps | 2.07 V | 2.53 V |

## The range mirror's cascode bias

When the DAC output comes up, the cascode bias vcn rises by about 0.5 V in 0.5 us. The long
triode device xbt below the bias diode (four units of w=0.5 l=20) forms its channel, and the
kit's quasi-static charge model draws part of that charge from its drain nb, which has only a few
femtofarads of junction on it. nb rose to 2.96 V at ss_cold while vcn stood at 0.6 V, and the same
run with reltol of 1e-5 and 1 ns steps gave 2.97 V. With the non-quasi-static charge model
(trnqsmod=1) on xbt alone it still reached 2.66 V (scratch copies of the run's deck).

Fix: a 0.5 pF MIM capacitor (xcnb) from nb to VSS takes that charge. nb then peaks at 0.23 V, its
static level, in the same case at ss_cold. The capacitor does not move the bias, and the 4 uA into
the bias charges it in about 40 ns.

## The replica cascode

With the range mirror already carrying high-range full scale when VPA rises in 1 us, or with VPA
up when VDDA arrives in 1 us, the range mirror pulls X toward VPA before the replica loop has
lifted G. At ss_cold with VPA first, X reached 3.15 V while D stood at 0.63 V, which puts 2.53 V
across MC. With 1 ms ramps the loop keeps up, and MC sees at most 1.72 V (ss_cold, VPA 3.6 V).
This is the overshoot of the note on the replica gate during power-up, at a faster ramp.

The start-up testbench meets the same overshoot at each corner's own supplies. In its case 3
(VPA first, VDDA and IREF ramping in 2 us, high range code 63) MC saw 2.22 V at tt and 2.52 V at
ss_cold (VPA 3.3 V and 3.0 V), and 1.69 V at ff_hot. In the power-up testbench at ff_hot the worst
was 1.974 V, in the VDDA-first case with 1 us ramps. These figures come from the schematic with the
capacitor on nb (`signoff sim signoff/stack_bias.toml startup --corner C` and the same for
powerup, scratch copy of commit 3eba922 with xcnb).

The replica is unchanged. A fix there must hold X within about 1.8 V of D while the
loop is open and draw nothing once it regulates, for example a thick-oxide clamp from X that
conducts only above D plus about 1.6 V. Until then the rows powerup_device_voltage and
powerup_pa_device_voltage fail at tt and ss_cold in the 1 us cases, and startup_pa_device_voltage
fails at tt and ss_cold in case 3.
