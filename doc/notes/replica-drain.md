# Replica drain at FET2's drain

MR and MC are one unit of FET1 and one of FET2, and MC's gate sits on tap T2 as FET2's does. D then
sits at FET1's drain voltage only if MC also runs at FET2's VDS, that is, if MC's drain (MCD) sits
where FET2's drain does, at T3 less FET3's VGS. The 0.15 um units have strong drain-induced barrier
lowering, so each volt of VDS that MC lacks puts D 40 to 65 mV under FET1's drain, and MR then
carries less than a stack unit at the same gate voltage.

## Failure

The thick cascode XMT (note "Power-up with fast ramps and the reference alive", section "The replica
cascode"; gate on VPA through 200 kOhm and 1 pF, body on VSS) left MC well short of FET2's VDS at
every corner (scratch copy of the function testbench that also saves X, D, MCD and the stack's
drains, commit cd1ba15):

| Corner | MC's VDS, low / high range full scale (V) | FET2's VDS (V) | D less FET1's drain (mV) | Stack current error (% of FS) |
|---|---|---|---|---|
| tt | 0.91 / 0.85 | 1.18 / 1.12 | -12 / -14 | 3.12 |
| ss_cold | 0.76 / 0.70 | 1.01 / 0.96 | -9 / -11 | 2.15 |
| ff_hot | 0.70 / 0.79 | 1.34 / 1.28 | -36 / -32 | 5.94 |

There were two causes:

- At ff_hot the replica loop holds X at G plus a level shift of 1.27 V, 1.9 to 2.0 V at full scale,
  while FET2's drain sits at 2.46 to 2.57 V. XMT runs in triode and MCD follows X.
- At ss_cold XMT saturates and holds MCD 1.34 to 1.45 V under VPA, 0.26 to 0.27 V under FET2's
  drain.

X must sit above FET2's drain by a cascode's VDSAT and under VPA by the output cascode's compliance
(about 0.3 V). FET2's drain sits 1.14 to 1.17 V under VPA at high-range full scale at every corner,
so both bounds follow VPA. The old level shift did not: X sat 0.56 V under VPA at ss_cold and
1.56 V under it at ff_hot, and no fixed shift fits both ends.

## Fix

- XMT stands in for FET3. Its gate sits on T3 through 50 kOhm and 4 pF, and its body on its own
  source in a third p-well of the replica's deep n-well, so MCD is T3 less XMT's VGS. With 160 um
  in 16 fingers its VGS comes within about 0.15 V of a stack unit's at the same current. The replica
  brings MCD out for that p-well's junction.
- Most of the level-shift sink comes from VPA. One branch (100 kOhm into two thick diodes, six
  copies) grows about in proportion to VPA. The other (33 kOhm into three diodes, seven copies) is
  nearly off at ss_cold and adds its share towards ff_hot. XRS is 4 kOhm, and ILS still adds 20 uA.
  X now sits 0.62 to 0.89 V under VPA at full scale at every corner.
- At power-up MC sees at most T3 - T2 plus the difference of the two VGS, which is close to FET2's
  own share. The 4 pF holds XMT's gate when the range mirror throws X up by 2.4 V in 40 ns, and the
  50 kOhm lets the gate follow a 1 us ramp.

With the fix, at full scale (the same scratch copy, commit 4bf3a36):

| Corner | MCD less FET2's drain, low / high (V) | D less FET1's drain (mV) | X under VPA (V) |
|---|---|---|---|
| tt | -0.07 / -0.04 | -2.8 / -1.7 | 0.89 / 0.77 |
| ss_cold | -0.13 / -0.09 | -4.5 / -3.5 | 0.73 / 0.62 |
| ff_hot | -0.02 / +0.01 | -1.0 / +0.5 | 0.80 / 0.67 |

## Attempts

Every figure comes from the schematic blocks with the extracted unit array. Apart from the scratch
copies named here, each is from `signoff sim signoff/stack_bias.toml BENCH --corner C --out
build/signoff/NAME` (linearity with `--samples 0`).

| Run | Commit | Function, tt / ss_cold / ff_hot (% of FS) | What failed |
|---|---|---|---|
| Before | cd1ba15 | 3.12 / 2.15 / 5.94 | |
| First attempt, XMT on T3 with 200 kOhm and 1 pF, one sink branch from VPA | f2d0236 | 2.43 / 1.76 / 3.27 | MC at 1.87 V (tt) and 2.08 V (ff_hot) in the start-up testbench |
| Same with 50 kOhm and 4 pF on XMT's gate | 0b6f611 | 2.43 / 1.76 / 3.27 | averaged gate shift of 5.54 mV under +3 dBm, high range, ss_cold |
| Second attempt, two sink branches from VPA | 4bf3a36 | 2.55 / 1.88 / 3.19 | none |

- In the first run the range mirror threw X up by 2.4 V in 40 ns (start-up case 3, VPA first), and
  XMT's gate capacitance lifted its 1 pF gate node by 0.43 V at ff_hot, so MCD rose with it while
  D was low. With 4 pF and 200 kOhm (a local change on f2d0236) the gate lagged T3 by 0.8 us. In
  the power-up testbench at ss_cold (VDDA first, 1 us ramps) MR then pulled D and MCD to VSS while
  T2 stood at 2.05 V, and MC saw 2.03 V from gate to source. 50 kOhm and 4 pF keep MC at 1.78 V at
  most.
- At 0b6f611 X sat only 0.45 V under VPA at ss_cold, high range full scale. Under the +3 dBm drive
  VPA swings by about 0.5 V each way there, and VB's average fell by 5.54 mV against 5 mV. A
  scratch copy of that run with XRS at 2.7 kOhm, which lowers X by about 0.17 V (2.3 kOhm less at
  75 uA), read 1.08 mV. The second attempt keeps X at least 0.6 V under VPA and lifts it mostly
  towards ff_hot through the steep branch.
- Every other row run at 0b6f611 was met, among them replica loop margins of 70.0, 70.9 and
  69.1 degrees, output cascode margins of 294, 182 and 417 mV (tt, ss_cold, ff_hot), a bias current
  of 0.569 mA at tt, and averaged gate shifts of 1.53 mV at ss_cold and 1.41 mV at ff_hot (low
  range) and 1.13 mV at ff_hot (high range).

## Rows

Before is the CI run of 8638b66, except the function row, which was rerun at cd1ba15. After is
commit 4bf3a36, with the model row at tt from `make model` on it. The model's stack-to-replica
ratio at tt is now 64.00 (64.28 before).

| Row | Before, tt / ss_cold / ff_hot | After, tt / ss_cold / ff_hot |
|---|---|---|
| Stack current error at the tested codes (% of FS) | 3.12 / 2.15 / 5.94 | 2.55 / 1.88 / 3.19 |
| Full scale, low range (mA) | 4.121 / 4.080 / 4.236 | 4.098 / 4.069 / 4.126 |
| Full scale, high range (mA) | 16.48 / 16.29 / 16.86 | 16.37 / 16.24 / 16.47 |
| MC's least VDS - VDSAT (mV) | 651 / 583 / 261 | 911 / 764 / 1053 |
| Output cascode's least VDS - VDSAT (mV) | 744 / 296 / 1210 | 461 / 354 / 318 |
| Array's least VDS - VDSAT (mV) | 157 / 146 / 163 | 157 / 146 / 163 |
| Buffer phase margin (deg) | 78.6 / 84.4 / 72.5 | 79.5 / 85.0 / 73.9 |
| Replica loop phase margin (deg) | 70.0 / 73.0 / 67.5 | 68.8 / 68.4 / 69.2 |
| Start-up (us) | 6.11 / 7.70 / 4.90 | 6.09 / 7.69 / 4.89 |
| Settling (us) | 2.44 / 2.88 / 2.02 | 2.44 / 2.88 / 2.01 |
| Ripple rejection, low / high range (dB) | 54.6, 48.6 / 53.4, 49.8 / 52.5, 46.5 | 53.6, 48.1 / 54.6, 49.5 / 50.9, 46.0 |
| Worst stacked-FET VDS from VPA/3 (%) | 7.1 / 16.2 / 16.9 | 7.1 / 16.2 / 17.0 |
| Bias current, tt (mA) | 0.463 | 0.563 |
| RF drive lost to the bias network (dB) | 0.431 / 0.423 / 0.438 | 0.431 / 0.423 / 0.438 |
| Averaged gate shift under +3 dBm, low range (mV) | 1.08 / 0.26 / 1.18 | not run / 0.82 / 0.89 |
| Averaged gate shift under +3 dBm, high range (mV) | 1.07 / 2.06 / 1.34 | not run / 1.18 / 1.59 |
| Power-up, highest voltage on a 1.8 V device (V) | 1.801 / 1.621 / 1.98 | 1.801 / 1.645 / 1.98 |
| Power-up, PA side (V) | 1.755 / 1.617 / 1.636 | 1.755 / 1.645 / 1.780 |
| Start-up, PA side (V) | 1.755 / 1.617 / 1.636 | 1.755 / 1.617 / 1.781 |
| Peak stack current at power-up (mA) | 16.53 / 16.37 / 16.87 | 16.39 / 16.31 / 16.47 |
| Model against the transistors (% of FS) | 0.125 / 0.190 / 0.117 | 0.138 / 0.190 / 0.085 |

At the crossings of corner and PA supply that pull X hardest, the function row read 2.05 % at
ss_cold with VPA at 3.6 V and 3.12 % at ff_hot with VPA at 3.0 V, where the output cascode kept
237 mV of margin (`--at vpa=3.6` and `--at vpa=3.0` on the function and linearity testbenches,
commit 4bf3a36).

The cost is 0.1 mA of bias current from VPA at tt and 0.2 V of MC's power-up margin at ff_hot,
where MC now sees about what FET2 sees. The drive rows were not run at tt.
