# Range mirror and bias mirrors: failures met in the block testbenches

Each was seen in a block testbench (schematic, `signoff sim` runs of the `range_*` and `bias_*`
decks in `benches/blocks/`, at tt, ss_cold and ff_hot) and mended there.

- AR used directly as the NMOS cascode gate left the mains 0.22 V of VDS and 1.1% of gain
  error, because a thick cascode's VGS plus a main's VDS does not fit under 1.1 V at ss_cold.
  AR now drives a 1:1 mirror, and a VDDA PMOS mirror builds the cascode gate above it.
- The first PMOS cascode bias (a w=1 l=4 triode device) left the mains 0.9 V of VSD and 8.5%
  compliance error; w=2 l=1 with density-matched replicas fixed it.
- NMOS cascodes at l=0.5 let DIBL move the mains' VDS by the 1.5 V between input and output
  cascode drains; l=1 fixed it.
- PMOS mains at l=1 had 25 to 30%/V of drain conductance; l=1.5 met compliance, but see the
  start-up note, which brought them back to l=0.5 at a third of the width.
- Cascode charge pulled the NMOS cascode gate from 1.2 V to 0.9 V in a full-scale step and the
  step took 0.54 us. Smaller cascodes and MIM on the bias nodes brought it to 0.18 us.
- Switching the extra NMOS units by their main gates through a gate on IN was barely on at
  ss_cold; the cascode gates are switched instead.
- In the bias block, the kit's threshold corner shift depends on instance width, which gave IFL
  1 to 2% of corner error with multi-finger groups. Every main is a 0.5 uA unit of one width.
- The bias block's first start-up took 0.9 us with a 2.6 times overshoot on 1 uA; a 2 uA branch
  for the cascode bias brought it to 0.5 us.
