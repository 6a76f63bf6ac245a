# Oscillation while a supply ramps slowly

With the replica's drain moved to FET2's drain (note on the replica's drain), the power-up
testbench at ss_cold took 393 CPU seconds on the design of 4bf3a36 against about 100 s on that of
cd1ba15 (schematic blocks with the extracted unit array; the circuit of 4bf3a36 is that of 7bccfda,
whose replica differs only in a comment). One case held almost all of it: VDDA first, then VPA
ramped over 1 ms to 3.6 V. Its transient took 36,406 time points against 2,493 on the design of
cd1ba15, because the gate drive oscillates near 10 MHz while VPA passes about 1.1 to 2.3 V. No row
misses in that case: the highest voltage across a 1.8 V device and the peak stack current stay
where they were.

## What the runs showed

Scratch copies of the power-up deck at ss_cold (schematic blocks with the extracted unit array,
design of 4bf3a36), the slow case alone, with `rusage` after the transient:

| Case | Time points | Transient (CPU s) |
|---|---|---|
| Design of cd1ba15, VPA over 1 ms | 2,493 | 10 |
| Design of 4bf3a36, VPA over 1 ms | 36,406 | 289 |
| Same, follower bypass XCB 5 pF in place of 1 pF | 35,919 | 301 |

The same case with 100 us ramps, every node of the gate drive saved, shows where it swings (peak
to peak over 1 us):

| VPA (V) | VB (V) | T2 (V) | D (V) | G (V) |
|---|---|---|---|---|
| 1.46 | 0.09 to 0.42 | 0.70 to 0.82 | 0.61 to 0.65 | 0.31 to 0.36 |
| 1.80 | 0.12 to 0.75 | 0.91 to 1.16 | 0.27 to 0.47 | 0.64 to 0.70 |
| 2.14 | 0.19 to 0.98 | 1.15 to 1.44 | 0.29 to 0.53 | 0.89 to 0.91 |
| 2.45 | 0.93 | 1.56 to 1.58 | 0.63 to 0.65 | 0.93 |

VB swings most. G, the buffer's input, hardly moves, so the buffer's own output swings while its
supply is too low for it, and the ladder carries the swing to T2 and through MC to D. The larger
follower bypass, which moves the level shift's zero back to where it was before XRS fell from 21
to 4 kOhm, changed nothing.

## Status

Not mended. With 1 ms supply ramps the oscillation appears at every corner and in both supply
orders: with VDDA first while VPA is below about 2.3 V, and with VPA first while VDDA ramps. It
stops before either supply reaches its range (VPA 3.0 to 3.6 V), and no row misses. That scope
comes from runs of the whole circuit after the CI run of 7bccfda, on its circuit (schematic blocks
with the extracted unit array, high range, code 63, the three-FET stack as load, 1 ms linear ramps,
a 10 ns maximum step) at tt, ss_cold and ff_hot, in both orders; the figures in this note are those
of the runs above. The power-up testbench's 1 us step does not resolve the oscillation at tt, so
its cases there do not show it; at ss_cold it shows as the time points of the case above. The loop
behind it is not found yet. The case stands open in the design review, and the enable mode, which
reworks what the guard holds while a supply is low, takes it up. Meanwhile it costs the power-up
testbench about 4.8 CPU minutes at ss_cold in every CI run: the 289 s of the slow case's transient
on the design of 4bf3a36 in the table above, against 10 s before.
