# DAC core: failures met in the block testbenches

Each was seen in a block testbench of the unit array, switches or decoder (schematic, `signoff sim`
runs of the decks now in `benches/blocks/`) and mended there.

- pfet_01v8 units needed 1.2 to 1.3 V of VSG at 0.25 uA, which put IREF near 0.33 V at ss_cold.
  The units and cascodes became pfet_01v8_lvt (VSG 0.84 V, IREF 0.67 V).
- With the unit source and its cascode on one gate node, the source sat at 0.28 to 0.32 V of
  VSD and the outputs moved 0.8% over 0 to 1.1 V. A 10 kOhm drop from the reference diode's gate
  to IREF now sets the cascode gates 0.1 V lower, and the outputs move 0.28%.
- Wide cascodes (w=8 l=1) and switches (w=2) coupled VDDA into OUT at 640%/V at 100 MHz; w=1
  devices brought it to 200%/V. The rest is filtered downstream (ripple rows above 50 dB).
- The first gate filters (100 kOhm with about 57 pF of gate and MIM) took 24 us to start up.
  Smaller units (w=3 l=12) and 11 kOhm bring it to about 5 us after a 1 us VDDA ramp.
- A PMOS start-up helper on the unit gate did nothing, since the reference gate cannot run ahead
  of the unit gate; it was removed.
- Transient block testbenches rang point to point on the 1 nH supply feed with trapezoidal
  integration; gear integration was used there.
