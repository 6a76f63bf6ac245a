# Gate bias under +3 dBm: the shift was the integrator's

At +3 dBm available, low range, code 63, ss_cold, the drive testbench with a 10 ps step read VG1
5.9 mV above its undriven average over 1.1 to 1.2 us and 7.0 mV over 2.3 to 2.4 us, while G moved
by -1.07 mV. That misses the project row of 5 mV, and most of it appeared between VF and VG1.

VG1 reaches DC only through Riso. The stack's gate, the RF coupling capacitor, the wire load and
the resistor's own capacitance carry no direct current, so in the steady state the average of VG1
equals that of VF, and VF's equals VB's (the guard's off pull-down on VF leaks picoamps). A
lasting average across Riso is not a property of the circuit.

## What the runs showed

Scratch copies of the deck (schematic with the extracted unit array, ss_cold, low range code 63,
+3 dBm, this branch at af9eaa7), read over 0.5 to 0.6 us against the average before the tone:

| Step and method | VG1 (mV) | VF (mV) | VB (mV) | G (mV) | VG1 - VF (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| 10 ps, trapezoidal | +3.07 | +0.94 | -0.62 | -0.70 | +2.13 | 305 |
| 10 ps, trapezoidal, reltol 1e-4 | +2.19 | +0.79 | +0.40 | +0.32 | +1.40 | 417 |
| 5 ps, trapezoidal | -3.64 | -2.58 | -0.45 | -0.54 | -1.06 | 514 |
| 5 ps, gear 2 | -4.07 | -2.79 | -0.41 | -0.50 | -1.28 | 488 |
| 2.5 ps, trapezoidal | -2.48 | -1.97 | -0.32 | -0.42 | -0.52 | 945 |

The average across Riso changes sign between 10 and 5 ps and halves again from 5 to 2.5 ps, so
it is the integration's charge error on the stack's gate, which swings 1.2 V peak to peak at this
power. Its current runs through Riso and RF into the buffer, so VG1 rises by 2.8 times the
average across Riso (Riso and RF over Riso) and VF by 1.8 times. VB moves by 0.13 mV from 5 to 2.5 ps, and the buffer's own
offset (VB - G) stays near +0.1 mV in every run. An earlier check at 0 dBm in the high range found
10 and 5 ps within 0.02 mV, but at +3 dBm the gate swings further and 10 ps is not enough.

We found no block that turns the drive into a DC shift of more than about 1 mV. G moves by about
-0.4 to -0.7 mV and the buffer adds +0.1 mV.

A 5 ps run of the same case to 1.6 us (scratch, 1,469 CPU seconds) shows how far each node
settles. VB moves by 0.12 mV from the CI window on, while VG1 keeps drifting with the error
current that charges CF:

| Window (us) | VG1 (mV) | VF (mV) | VB (mV) | G (mV) |
|---|---|---|---|---|
| 0.5 to 0.6 | -3.64 | -2.57 | -0.48 | -0.57 |
| 0.7 to 0.8 (CI) | -3.66 | -2.56 | -0.66 | -0.71 |
| 1.1 to 1.2 | -3.83 | -2.69 | -0.76 | -0.77 |
| 1.5 to 1.6 | -3.95 | -2.79 | -0.78 | -0.79 |

## Fix

The drive testbenches read the shift of VB's average, step at 5 ps (an eightieth of the RF
period) and print VG1's average and the average across Riso beside it. KLU gave the same figures
as the sparse solver to 0.015 mV (10 ps, 1.1 to 1.2 us) and ran 1.55 times as fast, so the decks
use it. Each run stops at 0.8 us and reads VB over 0.7 to 0.8 us, which the long run above shows
within 0.13 mV of its later value at ss_cold. The CPU times were taken on a machine shared with six
other ngspice runs, where the old 10 ps deck took 939 s for 1.2 us with the sparse solver against
6.5 to 6.9 minutes on an idle machine. The new deck took 706 s at ss_cold, so we expect about 5
minutes on an idle machine, not the 3 minutes that we aimed at. Halving the step doubles the cost
of each microsecond, and KLU and the shorter run win back only part of it.

## Step in CI

The 5 ps decks took about 11 CPU minutes a run in a whole sign-off run on 8 cores, and the six of
them were 64 of its 171 CPU minutes, so the whole CI could not fit 45 minutes on two cores. The
CI decks therefore step at 10 ps, the step of the earlier drive testbench. At 10 ps VB reads
-0.62 mV against -0.45 mV at 5 ps and -0.32 mV at 2.5 ps in the step check above, so the judged
figure carries about 0.3 mV of step error against the 5 mV limit. VG1's own average and the
average across Riso, printed beside it, are not settled at 10 ps and are not judged. The
results below are those of the 5 ps decks; the figures of the 10 ps decks are in the README, from
the CI run that it names.

## Results

`signoff sim signoff/stack_bias.toml drive_low` and `drive_high` at each corner (schematic with
the extracted unit array, commit de4534d), shift of VB's average over 0.7 to 0.8 us, with VG1's
raw average beside it:

| Corner | Range | VB shift (mV) | VG1 raw (mV) | Across Riso (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt | low | -0.65 | -0.26 | +0.24 | 718 |
| tt | high | -0.82 | +3.01 | +1.56 | 703 |
| ss_cold | low | -0.66 | -3.67 | -1.10 | 723 |
| ss_cold | high | -1.48 | +0.69 | +0.96 | 706 |
| ff_hot | low | -0.61 | -0.27 | +0.15 | 718 |
| ff_hot | high | -1.08 | +0.28 | +0.49 | 674 |

The step check (5 against 2.5 ps) and the long run were made in the low range at ss_cold only.
`make drive-record` was not run, so the 0 dBm cases and the later windows of the other cases are
not recorded yet.
