# The PA choke's DC resistance and the gate ladder

The stack's drain is fed from VPA through the PA's choke, and the gate ladder sets
VG2 = VB + r2 (VPA - VB) and VG3 = VB + r3 (VPA - VB). FET3 takes what is left of VPA after the
choke's DC drop and FET2's drain, so its share is roughly (1 - r3) VPA + r3 VGS - I Rdc. It
carries the whole choke drop, and r3 times the VGS spread between ss_cold at 16 mA and ff_hot at
4 mA.

## Failure

The stack testbench modelled the choke's loss at 2.4 GHz (8.04 Ohm for Q = 15 at 8 nH) as a
series resistor, so the stack also saw 0.13 V of DC drop at 16 mA, and r3 = 10/12 had been
centred with that drop in place. A wire-wound choke off the chip has a few tenths of an ohm. With
the choke modelled as below and the twelve-unit ladder, the stack testbench gave FET3 1.244 V at
ss_cold and 16.07 mA with a 0.2 Ohm choke, 24.4 % over VPA/3 against the specification's 20 %
(`signoff sim signoff/stack_bias.toml stack --corner ss_cold`, commit 0f59797 with the choke
model and stack testbench below).

## Fix

- The choke in `benches/pa_stack.spice` is 8 nH with its DC resistance in series and its loss at
  2.4 GHz as a resistor of Q times its reactance (1810 Ohm for Q = 15) across the inductor. The
  DC resistance is the parameter `rdc` of the `pa_stack` subcircuit.
- `rdc` defaults to 0.2 Ohm, an off-chip wire-wound part, because that end of the range leaves
  FET3 the most voltage. Every testbench but the stack testbench runs with it.
- The stack testbench runs the whole current sweep at 0.2 and at 8 Ohm (an on-chip spiral) in one
  run and reports the worst share.
- The ladder has twenty-four equal res_high_po units (w=1 l=16, 5.6 kOhm) in place of twelve
  units of twice the length. The total length of poly is the same, and the ladder current (19 uA
  at 3.3 V) and the impedance at T2 (33 kOhm) are about the same.

| Tap | Units from VB | Ratio before | Ratio now |
|---|---|---|---|
| T2 (VG2, MC's gate) | 10 of 24 | 5/12 = 0.417 | 10/24 = 0.417 |
| T3 (VG3) | 21 of 24 | 10/12 = 0.833 | 21/24 = 0.875 |

By hand, FET3 needs r3 of at least 0.855 at ss_cold with 0.2 Ohm and at most about 0.88 at ff_hot
with 8 Ohm. Twelve units offer only 0.833 and 0.917. We kept r2 at 5/12, so T2, FET1's drain and
the replica cascode's headroom stay where they were.

## Supported range

The supported choke DC resistance is 0.2 to 8 Ohm. The worst share of the three FETs over 4 to
16 mA is given below (stack testbench, extracted unit array and every other block as schematic,
`signoff sim signoff/stack_bias.toml stack --corner C` at commit 220c421).

| Corner | 0.2 Ohm (%) | Worst at 0.2 Ohm | 8 Ohm (%) | Worst at 8 Ohm |
|---|---|---|---|---|
| tt | 7.08 | FET1 at 16 mA, low | 7.10 | FET1 at 16 mA, low |
| ss_cold | 16.10 | FET3 at 16 mA, high | 13.18 | FET1 at 16 mA, low |
| ff_hot | 14.31 | FET3 at 4 mA, low | 16.92 | FET3 at 4 mA, low |

The limit of 20 % bounds the range at the top end only. The same testbench with its list of
resistances set to 0, 10, 10.5 and 11 Ohm (a copy of commit 220c421, outside CI) gave:

| Corner | 0 Ohm (%) | 10 Ohm (%) | 10.5 Ohm (%) | 11 Ohm (%) |
|---|---|---|---|---|
| tt | 7.08 | 9.72 | 10.43 | 11.14 |
| ss_cold | 16.41 | 13.18 | 13.18 | 13.19 |
| ff_hot | 14.24 | 18.87 | 19.52 | 20.17 |

- The top end is set by FET3 at ff_hot, where VGS is smallest and VPA/3 is largest. FET3 reaches
  20 % near 10.9 Ohm.
- The bottom end is not a limit. With no resistance at all FET3 is 16.4 % high at ss_cold and
  16 mA.
- The testbenches that look at 2.4 GHz (RF isolation and the drive shift) run at the default.
  An 8 Ohm spiral of 8 nH cannot reach Q = 15 at 2.4 GHz, so its RF loss would be higher than the
  model's, and that case is not simulated.

## Effect on other rows

Every figure in this section comes from the extracted unit array with every other block as
schematic, on nominal devices, at commit 220c421 unless it says otherwise.

The new ladder raises the stack current by 0.2 to 0.35 % of full scale at every code (function
testbench, against the CI run of 4ccb1ca: 0.61 to 0.80 % of FS at ss_cold, 2.54 to 2.78 % at tt,
5.50 to 5.84 % at ff_hot, where the specification allows 8 %). The choke alone does not do it
(the twelve-unit ladder with the new choke gave 5.50 % at ff_hot), and a sixteen-unit ladder
with r2 = 7/16 gave 5.86 %, so the shift follows r3. We read it as FET2's larger VDS, which lifts
FET1's drain by about 5 mV at ff_hot (1.233 V against 1.228 V at 4 mA with the twelve-unit
ladder) while T2, and with it the replica's drain, stays put.

A first cut had sixteen units with r2 = 7/16 and r3 = 14/16. Its stack figures were within 0.1 %
of those above, but it lifted FET1's drain by 57 mV at ff_hot (1.290 V against 1.233 V at 4 mA),
which would come out of MC's headroom. The replica cascode's margin with the twenty-four-unit
ladder is 261 mV at ff_hot, as before (linearity testbench).

With VDDA absent the guard holds VB at VSS and the stack is off, so the taps sit at r2 and r3 of
VPA. FET2 then takes the largest voltage of the stack, 1.583 V at ff_hot against 1.500 V across
FET1 with the twelve-unit ladder (power-up testbench). The limit for a 1.8 V device is 1.98 V.

The averaged shift of VG1 under a 0 dBm drive at ss_cold rose from 2.09 to 2.46 mV, against the
limit of 5 mV (drive testbench). Commit 0f59797 gave 2.09 mV and the new choke with the
twelve-unit ladder 2.37 mV, so most of the rise comes with the choke model. The phase margins at
ss_cold (84.3 degrees for the buffer, 73.9 for the replica loop), the RF loss at ss_cold and
ff_hot (0.423 and 0.438 dB) and the ripple rejection at ff_hot (52.5 and 46.6 dB) read as in the
CI run of 4ccb1ca.
