# Slow start-up at a low code

The first whole-circuit run (schematic, `signoff sim signoff/stack_bias.toml startup --corner tt`)
took 17.6 us at tt to bring the stack within 1 LSB after the later
supply, low range code 2, VPA first (limit 10 us). Three nodes had to slew on half a microampere:

- the range mirror's PMOS diode, whose five w=450 l=1.5 thick units put about 10 pF on it and had
  to fall 0.8 V from VPA;
- X, which the floor lifted from VSS with at most 0.5 uA into 10 pF;
- the range mirror's NMOS input diode, which sits at VSS whenever the DAC is at code 0.

Fixes: the PMOS mirror units are w=150 l=0.5 (a ninth of the gate area; the compliance error grew
from 0.19% to 0.81% over X from 1.4 V to VPA - 0.35 V at tt, in `make blocks BENCH=range_gain`,
whose figures include the keep-alive), the floor mirrors twenty times the
reference that the sense units leave over, so it lifts X at up to 10 uA, and a keep-alive of
about 75 nA into the range mirror input holds both mirror diodes just below conduction at code 0.
The keep-alive adds about 0.3 LSB at every code (19 uA of stack current at code 0, low range, tt,
in the CI run of de4f6a8), which the end-point line of the linearity testbench removes. Start-up at tt became 6.6 us in the same testbench, and 6.68 us in the CI run of de4f6a8.

The keep-alive was first three long pfet_01v8 in series for 30 nA. With IREF open at ff_hot the
floating node between two of them swung to -0.04 V in the power-up testbench (schematic,
`signoff sim signoff/stack_bias.toml powerup --corner ff_hot`), 2.02 V across a
thin device, so it is now a single w=0.42 l=20 device with 1 MOhm of source degeneration.
