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

We saved X, D, G, SF, T2, VB, IGD, the level-shift sink's current and the range mirror's output
current in a scratch copy of the power-up deck at ss_cold. Two things lift X before the replica
loop can hold it, and in both D sits low:

- VDDA first, VPA in 1 us: IPC and the PMOS mirror gate lag VPA, so the output units run hard on
  and deliver up to 395 uA while G is still near VSS. X rides up with VPA. MR only conducts once
  G passes about 0.75 V, that is with X near its operating point of 2.4 V, which it reaches at VPA
  near 2.5 V. T2 then stands at 1.0 V on a VB that the buffer has not lifted yet, so D is 0.23 V
  and MC sees 2.35 V.
- VPA first, VDDA in 1 us: the range mirror's input pulls the PMOS mirror gate to VSS before IPC
  has come down, and when IPC falls the mirror delivers 0.8 mA for about 50 ns, which lifts X from
  0.3 V to 2.6 V. The level-shift sink overshoots to 55 uA while AB settles, which raises X by
  another 0.7 V for the same G, and VB is still held at VSS, so T2 is 1.5 V and D 0.63 V.

Neither the guard's hold on G nor the slew of X is the cause. The loop closes within about 0.2 us,
but X's normal level at ss_cold (2.4 V) is already too high for MC while T2 stands on a low VB.

Fix: a thick cascode (XMT, nfet_g5v0d10v5, w=20 l=0.5, body on VSS) is placed between X and MC's
drain, with its gate on VPA through 200 kOhm and 1 pF. Its threshold, raised by the body effect,
keeps MC's drain at least 1.4 V under VPA at ss_cold, while D at worst is about 0.42 VPA less one
VGS. That margin holds at ss only. With its source at 2 V, XMT needed 1.18 V of VGS for 1 uA and
1.47 V for 250 uA at ss_cold, but 0.88 V and 1.28 V at ff_hot, so at ff_hot it holds MC's drain
only about 1.0 V under VPA (the kit's device alone in a scratch deck with each corner's models). MC
itself saw at most 1.53 V (ss_cold, VPA first, 1 us ramps, scratch copy of the deck). XMT draws
no current of its own, the replica's ports are unchanged, and the loop still sets X.

XMT's gate has since moved to tap T3, where it holds MC's drain at FET2's drain voltage (note
"Replica drain at FET2's drain").

| Figure | Corner | Before | After |
|---|---|---|---|
| Power-up, highest voltage on a 1.8 V device (V) | tt / ss_cold / ff_hot | 2.167 / 2.535 / 1.974 | 1.801 / 1.621 / 1.98 |
| Power-up, PA side (V) | tt / ss_cold / ff_hot | 2.167 / 2.535 / 1.974 | 1.755 / 1.617 / 1.636 |
| Start-up, PA side (V) | tt / ss_cold / ff_hot | 2.22 / 2.52 / 1.69 | 1.755 / 1.617 / 1.636 |
| Start-up (us) | tt / ss_cold / ff_hot | 6.10 / 7.70 / 4.89 | 6.11 / 7.70 / 4.90 |
| Stack current error at the tested codes (% of FS) | tt / ss_cold / ff_hot | 2.78 / 0.80 / 5.84 | 3.12 / 2.15 / 5.94 |

The 1.98 V at ff_hot in the power-up row is VDDA itself, on the VDDA side. Every figure comes from
the schematic blocks with the extracted unit array (`signoff sim signoff/stack_bias.toml BENCH
--corner C` with BENCH powerup, startup and function). The cost is in accuracy. At ss_cold XMT
runs saturated in normal operation and lowers MC's VDS (from 1.30 V to 0.95 V with VPA at 3.6 V),
so D falls by 14 mV through MC's DIBL and the stack current rises, by 1.3% at full scale with VPA
at 3.0 V. At ff_hot XMT is in triode and drops 0.1 V at full scale.

The other rows hold with XMT in place: buffer and replica loop phase margins of 84.3 and 73.7
degrees at ss_cold and 72.5 and 68.1 degrees at ff_hot (stability), settling in 2.88 us at ss_cold,
ripple rejection of 52.5 and 46.5 dB at ff_hot, and at ff_hot with nominal devices MC's margin of
261 mV, the output cascode's 1210 mV and the array's 163 mV (linearity). MC's least margin falls
at a low code, where XMT carries almost no current.
