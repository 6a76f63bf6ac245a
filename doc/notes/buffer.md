# Buffer: failures met in the block testbenches

Each was seen in a block testbench (schematic, `signoff sim` runs of the `buffer_*` decks in
`benches/blocks/`, at tt, ss_cold and ff_hot) and mended there.

- A plain PMOS pair had an intrinsic gain near 300 and left 0.33 to 0.57 mV of systematic
  offset. Each input device now has a wide device stacked on the same gate, with the pair's
  bodies on VPA, and the offset is under 0.12 mV.
- Lowering the mirror degeneration to centre the offset pushed the inputs out of saturation at
  ff_hot; the stacked inputs and a wider sink solved both.
- A step settled in 0.26 us at ff_hot with a slow tail from the filter's charging current
  through the follower's output impedance. A wider sink (20 to 60 um) and Cc of 0.85 pF
  brought it under 0.22 us.
- Waking with the bias overshot OUT by 0.5 to 0.75 V while the bias node charged. A clamp that
  holds OUT and lifts the first-stage output until the mirror gate is up cut it to 11 mV.
- A VPA ramp overshot OUT by 0.5 to 0.7 V below VPA of INP + 1.4 V. A diode step in the output
  source and the clamp cut it to 0.15 V.
- A direct pull-up of the first-stage output drew 42 uA with no bias; it now comes from an
  IBIAS mirror, with a weak NMOS follower for the case of no bias.
- Releasing a hard clamp on OUT with the first stage at VSS set up a relaxation oscillation in
  the VPA ramp; the first stage is lifted first.
- The clamp's `en` node was pulled up by three w=1 l=20 PMOS in series. With VDDA absent or IREF
  open, the two nodes between them had no DC path and sat at -1.26 V and -1.34 V at ff_hot in
  the power-up testbench (schematic, `signoff sim signoff/stack_bias.toml powerup --corner
  ff_hot`). The kit bins this device only up to l=20, so the chain became one w=0.42 l=20
  device, which gives 1.6 uA with no bias at tt in place of 1.1 uA. The lowest buffer node in
  the same testbench is now -37 mV (ss_cold, VPA first). In the buffer block testbenches
  (`make blocks BENCH=buffer_step`, `buffer_loop`, `buffer_offset` and `buffer_power`, at tt,
  ss_cold and ff_hot) the step undershoot at ff_hot fell from 11.2 to 7.9 mV and the ramp
  overshoot from 0.11 to 0.085 V. The supply current grew by 0.6 uA, and by 1.8 uA with no
  bias at ff_hot (5.3 uA). Every other figure moved by under 1%.
- Under a 0 dBm RF drive the PA puts up to 1.26 V peak to peak of 2.4 GHz on VPA (ss_cold). Its
  troughs starved the input pair, and the pair's gate capacitance carried the ripple onto G. The
  buffer now runs from VPA through 1 kOhm and 10 pF (see the note on the gate bias under RF
  drive).
