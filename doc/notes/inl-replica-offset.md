# INL bow from the replica's gate offset

The nominal circuit has 0.045 LSB (low range) and 0.053 LSB (high range) of INL at tt, but the
worst of 30 mismatch samples at ss_cold reached 1.23 and 1.62 LSB in the CI run of 0207605. That
worst sample (sample 14) showed a smooth bow at mid-scale with its full scale about 23% low.

## The record

`make inl-cause CORNER=ss_cold SAMPLE=14` runs `benches/records/inl_cause.sp` on its own
configuration, `benches/records/records.toml`, which CI does not run. The deck runs the linearity
staircase and prints, code by code, the stack current, 64 times the replica's drain current, their
ratio, VG1, G and the INL of both transfers. A run is one sample and sample N takes seed N, so the
target runs samples 1 to 14 and prints the last. The seeds draw differently once the netlist
changes. To read the very sample of that CI run we ran the record on the netlist of 0207605 (the
design of commit 7a622c9 before any repair, with the stack as 64 separate instances a FET). It gave
1.229 and 1.617 LSB, as in CI.

## What it shows

| Figure (ss_cold, sample 14) | Low range | High range |
|---|---|---|
| INL of the stack (LSB) | 1.229 | 1.617 |
| INL of 64 times the replica current (LSB) | 0.103 | 0.137 |
| Stack over 64 times the replica, code 8 | -28.3% | -23.9% |
| Stack over 64 times the replica, code 63 | -20.5% | -13.1% |
| Spread of VG1 - G over the codes (mV) | 0.63 | 0.66 |
| Full scale (mA) | 3.093 | 13.67 |

- The replica's own transfer is straight, so the DAC and the mirrors are not the cause.
- VG1 follows G within -1.3 to -2.0 mV at every code, so the buffer is not the cause either.
- At every code from 4 to 58, the replica would carry the stack's current per unit at a gate
  voltage 11.6 to 12.3 mV below VG1. A fixed gate-voltage offset between MR and FET1 explains the
  bow: its share of the overdrive is largest at low codes. Of the offset, 13.3 mV lies between the
  two devices and -1.5 mV is the buffer's.

Over samples 1 to 14 the same offset has a sigma of 6.5 mV (mean 3.9 mV), and each millivolt
costs 0.10 to 0.15 LSB of high-range INL. FET1 averages 64 units, so nearly all of it is the
one-unit replica.

## Replica size

A replica of N units (MR, MC and the floor's sense units alike) divides its offset by the square
root of N, but it must carry N times the replica current, 252 uA at high-range full scale. The
figures below scale the measured offset and the bias current of commit 7a622c9 (0.464 mA at tt,
supply current testbench) by that arithmetic. They were not simulated.

| Replica | Offset sigma (mV) | Bias current at tt (mA) |
|---|---|---|
| 1 unit (2 fingers) | 6.5 | 0.464 |
| 3 fingers | 5.3 | 0.59 |
| 2 units | 4.6 | 0.72 |
| 4 units | 3.2 | 1.22 |
| about 15 units, for 0.5 LSB in the worst of 30 samples | 1.7 | 4.0 |

Only a three-finger replica fits under the 0.7 mA row, and it would cut the worst INL by about a
fifth. We kept the one-unit replica. The INL rows stay stretch rows that print as missed.
