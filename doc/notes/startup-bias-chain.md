# Start-up set by the bias chain

The start-up testbench took 8.83 us at ss_cold (VPA first, high range code 63) in the CI run of
0207605 (schematic, limit 10 us). We read the waveforms of that case on the parent of commit d95e1eb, before any
change (`signoff sim` of the start-up deck with every node saved, ss_cold). VDDA is up at 8 us,
and the stack waits on a chain of slow nodes:

| Time (us) | Event |
|---|---|
| 8.0 to 9.8 | IREF pulls the unit array gates down from VDDA through their filters |
| 9.8 to 11.5 | the array's 8 uA charges AB, which carries about 25 pF of bias-main gates, to 0.6 V |
| 11.9 | vcb is up and the guard lets go |
| 10.0 to 13.0 | 1 uA charges the range mirror's NMOS cascode gate to 0.93 V |
| 11.8 to 13.3 | 4 uA pulls the PMOS cascode bias IPC down from 2.85 V to 1.9 V |
| 13.5 | X and G are up and the buffer drives VB |
| 13.6 to 16.8 | VG1 settles through the gate filter (tau 0.52 us) |

In the low-range case (code 2, VPA first, 7.69 us) X instead climbs from 0.16 V to 2 V on the
floor's 10 uA, which takes 2.2 us.

The filter's tail is the same one that the settling row measures, so we left it alone and
shortened the chain in front of it:

- The range mirror's cascode bias runs at 4 uA (four copies of each device), so vcn is up
  by 11.5 us.
- IPC runs at 16 uA. The bias block has 32 units for it and the range mirror four copies of its
  diode and triode device.
- The bias mains are lvt. AB settles 0.12 V lower (0.50 V at ss_cold), so the array's 8 uA
  reaches it 0.2 us sooner.
- The cascodes of IPC and IFL take their gate from VDDA through 1 MOhm and 2.1 pF instead of from
  vcb, so neither waits for vcb. Their mains then sit near 0.9 V of VDS, and IPC and IFL run 8 to
  10% above their unit count (`make blocks BENCH=bias_sinks`).
- The floor's twenty output copies are twice as wide and lift X at 20 uA.

Smaller bias mains (w=4 l=2.25, or w=2 l=4.5) brought the start-up to 7.16 us, but they lost 1.7
to 2.7 dB of ripple rejection in the low range, because the mains' gate capacitance on AB is what
filters the array's supply ripple. A 50 kOhm filter between AB and the mains did not win it back.
A guard cascode on VDDA cost 0.5 dB in the high range at ff_hot. Neither was kept.

| Figure | Corner | Before | After |
|---|---|---|---|
| Start-up (us) | tt / ss_cold / ff_hot | 6.68 / 8.83 / 4.94 | 5.91 / 7.48 / 4.70 |
| Ripple rejection, low range (dB) | tt / ss_cold / ff_hot | 56.6 / 55.2 / 54.6 | 57.0 / 56.2 / 54.8 |
| Ripple rejection, high range (dB) | tt / ss_cold / ff_hot | 53.3 / 53.2 / 50.9 | 53.5 / 53.8 / 50.9 |
| Settling (us) | tt / ss_cold / ff_hot | 2.42 / 2.87 / 1.98 | 2.42 / 2.87 / 1.98 |
| Bias current (mA) | tt | 0.447 | 0.464 |

"Before" is the CI run of 0207605 and "after" is `signoff sim signoff/stack_bias.toml startup
ripple settling supply_current` at commit d95e1eb, all from the schematic. The worst start-up case
is now the high range (7.48 us), with the low range at 7.17 us.
