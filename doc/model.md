# Real-number model

`model/stack_bias.sv` stands in for the transistors of `stack_bias` in a chip simulation. It has
the subcircuit's pins and one more output, ISTACK, the stack current that its gates set. The
decoder inside is the real RTL, `rtl/thermo_decoder.sv`. Its parameters come from block
testbenches at the corner being simulated, written by `benches/model/model_measure.py` into
`stack_bias_params.svh`, which the model includes through Icarus's `-I`.

## Ports

| Port | Type | Unit | Function |
|---|---|---|---|
| VDDA, VPA, VSS | input real | V | supplies |
| IREF | input real | A | current drawn out of the IREF pin, 10 uA nominal |
| CODE0 to CODE5, RANGE | input logic | | code and range pins |
| VG1, VG2, VG3 | output real | V | stack gates |
| ISTACK | output real | A | stack current, model only |

## Static current

The stack current follows the gain chain of the circuit, each factor measured on its own block:

    ISTACK = STACK_RATIO * (RANGE_GAIN * (IREF / IREF_NOMINAL_A) * sum of groups on + RANGE_OFFSET_A) + STACK_OFFSET_A

where RANGE_GAIN, RANGE_OFFSET_A, STACK_RATIO and STACK_OFFSET_A take their LOW or HIGH value by
the RANGE pin.

| Parameter | Block testbench | What is measured |
|---|---|---|
| GROUP_U1_A to GROUP_U7_A, GROUP_B2_A to GROUP_B0_A | `dac_groups.sp` | current into the range mirror input from the array, decoder and steering switches, with the range mirror as load. A binary group is its own code against code 0, and unary group k is the step from code 8(k-1) to 8k |
| RANGE_GAIN_LOW, RANGE_GAIN_HIGH, RANGE_OFFSET_LOW_A, RANGE_OFFSET_HIGH_A | `range_mirror.sp` | least-squares line of the X current against a test current of 0 to 15.75 uA at the mirror input, X loaded by the replica, buffer, filter, ladder, guard and stack. The DAC's own current at code 0 is added to the offset |
| STACK_RATIO_LOW, STACK_OFFSET_LOW_A, STACK_RATIO_HIGH, STACK_OFFSET_HIGH_A | `gate_drive.sp` | least-squares lines of the stack current against a test current into X: the low range's over 0.3 to 63 uA (up to its full-scale X current), the high range's over 0.3 to 252 uA |
| VG1_THRESHOLD_V, VG1_SLOPE_V, VG1_SPECIFIC_A | `gate_drive.sp` | VG1 = VT + S ln(exp(sqrt(I / IS)) - 1), fitted to VG1 against the stack current at the same points |
| LADDER_R2, LADDER_R3 | `gate_drive.sp` | (VG2 - VG1) / (VPA - VG1) and the same for VG3, averaged |

VG2 and VG3 follow the ladder, whose foot is VG1: VG2 = VG1 + LADDER_R2 (VPA - VG1).

## Start-up and settling

Until VDDA is at least 1.62 V, VPA at least 3.0 V and IREF at least half its nominal value, the
model holds ISTACK and VG1 at zero and the upper gates on the bare taps (LADDER_R2 VPA and
LADDER_R3 VPA), as the guard does. STARTUP_NS after that, ISTACK and VG1 settle on their targets
with the time constant TAU_NS, updated every 10 ns.

- TAU_NS is the mean of the times to 63.2% of a full-scale step of the X current up and down
  (`gate_drive.sp`). The step up is about four times slower than the step down, so a single
  first-order constant is a compromise.
- STARTUP_NS is the later of two events after the later supply is up, VPA first, high range at
  full scale (`startup.sp`): the guard letting VB rise past half of VPA, and the range mirror's
  X current reaching half its final value.

## Agreement with the transistors

The `model` testbench of `signoff/stack_bias.toml` runs the four block testbenches and the
linearity testbench's staircase of the whole circuit (nominal devices, extracted unit array) at
the same corner, writes its own parameter file, runs the model at every code of both ranges and
prints `model.error_pct`, the worst difference in % of the range's full scale (4 or 16 mA).
Figures from the model testbench of the CI run of commit 4ccb1ca (`bash .ci/run`, clean clone,
8 cores); the transistor figures are the whole circuit with the extracted unit array:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model against transistors, worst code (% of FS) | 0.162 | 0.181 | 0.191 |
| Full scale low, model / transistors (mA) | 4.104 / 4.098 | 4.025 / 4.018 | 4.224 / 4.218 |
| Full scale high, model / transistors (mA) | 16.34 / 16.32 | 16.08 / 16.05 | 16.76 / 16.73 |
| DAC full scale (uA) | 15.945 | 15.850 | 16.047 |
| RANGE_GAIN_LOW | 4.0054 | 3.9929 | 4.0159 |
| RANGE_GAIN_HIGH | 16.008 | 15.948 | 16.053 |
| RANGE_OFFSET_LOW_A (nA) | 302 | 321 | 328 |
| RANGE_OFFSET_HIGH_A (nA) | 1210 | 1309 | 1283 |
| STACK_RATIO_LOW | 63.92 | 63.27 | 65.15 |
| STACK_OFFSET_LOW_A (uA) | 1.7 | 0.5 | 3.4 |
| STACK_RATIO_HIGH | 63.69 | 63.28 | 64.68 |
| STACK_OFFSET_HIGH_A (uA) | 6.6 | 0.4 | 13.5 |
| TAU_NS | 642 | 754 | 529 |
| STARTUP_NS | 3544 | 4856 | 2439 |
| LADDER_R2, LADDER_R3 | 0.4167, 0.8333 | 0.4167, 0.8333 | 0.4167, 0.8333 |

The row model_agreement allows 2% of full scale. In that CI run the testbench's ngspice runs
took 2.0 to 2.6 CPU-minutes a corner (read from their folders' times, on a loaded machine), two
processes at a time.

STARTUP_NS + ln(63) TAU_NS, the model's time to 1 LSB of the high-range full scale after the
later supply, works out at 6.2, 8.0 and 4.6 us at tt, ss_cold and ff_hot. The start-up testbench
of the transistors gave 6.10, 7.70 and 4.89 us in the CI run of 4ccb1ca. These times were
computed from the parameters and were not simulated in the model.

## Records

`make records` runs the block testbenches with 30 mismatch samples at each corner, draws 1,000
joint parameter sets from them and runs the model once a set. The results are in the model
records (commit 13e8b37): no set fails a DNL row, and the model's worst |INL| is 0.17 to 0.31 LSB,
against 0.76 to 1.43 LSB for the transistors' 30 samples, because the model's stack law is a line.
The model's full-scale sigma over mean with each sample's own parameters is 0.067, 0.076 and
0.059 in the low range and 0.042, 0.046 and 0.039 in the high range (tt, ss_cold, ff_hot). The
transistors gave 0.054, 0.063 and 0.048, and 0.036, 0.040 and 0.033, in the CI run of ebc62ba
with 30 samples of their own. We have not traced why the model's low-range spread is the
larger. Its block testbenches draw their mismatch each on their own, so no set of the model's
parameters comes from one circuit.

## Limits of the model

- The stack current is a straight line in the X current, one for each range. A gate-voltage
  offset between the replica and the stack bends the transistors' transfer, which is the cause of
  their INL under mismatch, and a line cannot show it. The model's INL in the model records is
  therefore too small.
- With one line over both ranges, as first written, the line crossed zero above the low range's
  code-0 current in 8, 10 and 4 of the 30 mismatch samples (tt, ss_cold, ff_hot), and the model
  held the stack current at zero there. Fitted over the low range's own currents, the low line
  follows the block runs' points within 0.5 to 0.6 LSB in every sample, against 2.1 to 2.6 LSB
  for the single line (the gate-drive points of the records' block runs at b9643e3, refitted).
- VG1 is fitted on nominal devices, and the settling is first order with one time constant.
- The committed `model/stack_bias_params.svh` is the typical corner, from `make model`.
