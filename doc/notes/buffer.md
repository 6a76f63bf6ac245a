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
