# Gate bias under RF drive

The PA's drain current reaches VPA through the choke, and the rig feeds VPA through 0.5 Ohm and
1 nH, which is 15 Ohm at 2.4 GHz. With a 2.4 GHz tone of 0 dBm available at the RF input and the
high range at full scale, VPA carried 0.94 V peak to peak of 2.4 GHz at tt and 1.26 V at ss_cold in
the runs before the fix.
The drive testbench (`benches/drive.sp`, project row `drive_bias_shift`, at most 5 mV) starts from
the operating point, turns the tone on at 10 ns and compares the average of VG1 over the last 240
RF periods (1.1 to 1.2 us) with its average before the tone.

## What rectified the ripple

We ran a copy of the deck with every node saved, at a 20 ps step, before the fix of commit 01106a0
(schematic):

- At tt, G fell by 37 mV and VG1 by 28 mV, still falling at 1 us. G carried 0.39 V peak to peak
  of 2.4 GHz. The buffer's input pair couples G to its sources through 0.17 pF of gate
  capacitance, and the sources ride on VPA through the pair's bodies and tail. MR rectified the
  ripple on G, and the replica loop lowered G to hold its current.
- At ss_cold, VB fell by 0.2 V on average. The troughs of VPA reached 2.4 V, which starved the
  buffer's input pair for part of every period.

Two tries were not kept. Filtering the supply of the level-shift follower left G at -35 mV. A
100 kOhm resistor in series with the buffer's input cut the ripple on G 24 times at 2.4 GHz. But
it cost 30 dB of VPA rejection at 1 MHz and 5 degrees of margin (`make blocks BENCH=buffer_loop`).

## Fix

The buffer runs from VPA through 1 kOhm and 10 pF, with the pair's bodies on the filtered node.
The corner is near 16 MHz and the buffer loses 38 mV of headroom. The buffer block testbenches
kept their margins and settling times. The step undershoot at ff_hot grew from 7.9 to 8.6 mV, the
overshoot in a VPA ramp by up to 14 mV, and the VPA rejection at 1 MHz by 0.3 to 0.7 dB.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Shift of VG1 (mV) | 0.24 | 1.52 | 0.58 |

These are from `signoff sim signoff/stack_bias.toml drive` at commit 01106a0 (schematic). The three
corners take 7.2 CPU-minutes together, about 2.4 minutes each.

## Step size

At a step of a twentieth of the RF period the average of VG1 rose by up to 6 mV at ss_cold with
trapezoidal integration, and by more with gear. The charge error on the stack's gate capacitance
flows as a direct current through Riso. At a fortieth and an eightieth of the period VG1 agreed
within 0.02 mV after 0.8 us, so the testbench steps at 10 ps.

At +3 dBm the 10 ps step is no longer enough, and the drive testbenches now step at 5 ps and read
VB (note "Gate bias under +3 dBm: the shift was the integrator's").
