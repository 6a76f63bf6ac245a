# Stack bias DAC datasheet

The stack bias DAC is a 6-bit bias DAC in SKY130 that sets the quiescent current of a three-FET
stacked 2.4 GHz power amplifier, 0 to 4 mA or 0 to 16 mA, untrimmed, over corners and mismatch.
A cascoded PMOS current-steering array on the 1.8 V analog supply (unary for CODE[5:3], binary
below) makes a reference current. A range mirror scales it by 4 or 16 onto the PA supply, and a
one-unit replica of the stack's input finger turns it into a gate voltage. A two-stage buffer
copies that voltage through an RC low-pass and an isolation resistor onto the input gate VG1. A
resistor ladder on the PA supply, with its foot on the buffer output, sets the two upper gates so
that each stacked FET carries about a third of VPA. A guard holds the gates low until the
reference current is alive, so the stack stays off while either supply or IREF is missing.

```
 IREF ─► unit_array ─► steer_switch x10 ─► range_mirror ─X─► replica ─G─► buffer ─VB─► gate_filter ─VF─► Riso ─► VG1
 CODE[5:3] ─► thermo_decoder ─┘   CODE[2:0] ─┘   RANGE ─┘       │  ▲ floor, level shift    │
                                     bias_mirrors ─► every bias  └─ MC gate on T2 ◄─ gate_ladder (foot on VB) ─► VG2, VG3
                                     gate_guard: holds VB, VF and G low until IREF is alive
 VDDA: unit_array, steer_switch, thermo_decoder, range_mirror input side, bias master, supply_decap
 VPA:  range_mirror output side, bias sinks, replica, buffer (through its own RC), gate_filter, gate_ladder, gate_guard
```

The code and range pins are static. There is no clock pin, and the thermometer decoder is the
only logic.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | current array, decoder, range mirror input side, bias master |
| VPA | supply | 3.0 to 3.6 V | range mirror output side, replica, buffer, ladder and guard; the PA drain through its choke |
| VSS | ground | 0 V | common ground, where the replica and stack sources meet |
| IREF | input | about VDDA - 0.9 V | 10 uA drawn out of the reference diode |
| CODE[5:0] | input | VDDA CMOS | static code, 0 to 63 |
| RANGE | input | VDDA CMOS | 0 selects 0 to 4 mA, 1 selects 0 to 16 mA |
| VG1 | output | 0 to 0.95 V | input gate, through the 36 kOhm and 9 pF low-pass and 20 kOhm Riso |
| VG2, VG3 | output | VB + 10/24 and VB + 21/24 of (VPA - VB) | upper gates, each through 50 kOhm |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| VPA | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| IREF | | 10 | | uA |

Every result is taken at three corners, which join the extremes of process, supply, temperature
and passives:

| Corner | Process | VDDA (V) | VPA (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 3.3 | 27 | typical |
| ss_cold | ss | 1.62 | 3.0 | -40 | high |
| ff_hot | ff | 1.98 | 3.6 | 85 | low |

The testbenches drive the IP through real source impedances: each supply through 0.5 Ohm and
1 nH, IREF from a current source with 10 MOhm and 1 pF, and the code and range pins from
sky130_fd_sc_hd__buf_2 cells. The load is the three-FET stack, each FET 64 of the replica's unit
(two fingers of 8 um by 0.15 um), with 2 pF gate capacitors on VG2 and VG3, an 8 nH choke, and 2 pF couplings to 50 Ohm at the RF
input and output. The choke has its DC resistance in series (0.2 Ohm, and 0.2 and 8 Ohm in the
stack testbench) and its 2.4 GHz loss as 1810 Ohm across it (Q = 15). The IP supports a choke DC
resistance from 0.2 to 8 Ohm.

## Transfer

The stack current is

    I_stack = 64 x 4 x R x N x IREF / 40

with N the code (0 to 63) and R = 1 in the low range and 4 in the high range. The array unit is
IREF/40 = 0.25 uA, the PMOS mirror gains 4 and the stack holds 64 replica units. One LSB is
64 uA in the low range and 256 uA in the high range, and code 63 ideally gives 4.03 mA and
16.13 mA. A keep-alive current into the range mirror input holds its diodes near conduction at
code 0, where the stack carries about 0.3 LSB (19.4 uA low range, 77.0 uA high range, in the
linearity run of the results below at tt).

| Block | Devices | Job |
|---|---|---|
| unit_array | pfet_01v8_lvt, cap_mim_m3_1, res_high_po | 63 unit sources of 0.25 uA with cascodes, a 40-unit reference diode, bias units and dummies in common-centroid placement, drawn in Magic |
| steer_switch | pfet_01v8_lvt, pfet_01v8, nfet_01v8 | steers one group to the range mirror or to ground, ten copies |
| thermo_decoder | sky130_fd_sc_hd | 3-to-7 thermometer decoder of CODE[5:3], synthesised by Yosys |
| range_mirror | nfet_01v8, g5v0d10v5 | NMOS 1:1 or 1:4 by RANGE, then a PMOS 1:4 mirror on VPA with a wide-swing cascode into X |
| bias_mirrors | mixed | every cascode and tail bias, all taken from IREF |
| replica | nfet_01v8, nfet_g5v0d10v5, cap_mim_m3_1 | replica MR and cascode MC, the level-shift loop that sets G, and a one-way floor on X |
| buffer | g5v0d10v5 | two-stage Miller follower from G to VB, fed from VPA through its own RC |
| gate_filter | res_high_po, cap_mim_m3_1 | RF and CF low-pass onto VF, then Riso to VG1 |
| gate_ladder | res_high_po | twenty-four equal units from VB to VPA, T2 at 10/24 and T3 at 21/24 |
| gate_guard | nfet_g5v0d10v5, res_high_po | pull-downs on VB, VF and G, released by a current mirrored from IREF |
| supply_decap | cap_mim_m3_1, res_generic_po | 10 pF in series with 10 Ohm across VDDA, to damp the feed |

## Results

Every row of the sign-off configurations (`signoff/stack_bias.toml` with its locked limits, and
`signoff/unit_array.toml`) is given at tt, ss_cold and ff_hot. The letter after a value names
its run in the list below the table. A mismatch row gives the worst of the run's fixed-seed
samples, or the statistic that the row names.

The view column says which netlist was simulated. In the whole-circuit testbenches the unit
array is its extracted layout and every other block is a schematic with estimated wire loads.
The array's own DNL row is judged on its extracted layout alone, and the model row compares the
real-number model with the transistors. "Not run" marks a row and corner that no listed run
covers, and "not a row corner" a row that is defined at tt alone.

<!-- BEGIN results -->
Written by `scripts/datasheet/datasheet_table.py` (`make datasheet`) from the runs listed below it.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Devices | View |
|---|---|---|---|---|---|---|---|
| Stack current error at the tested codes, both ranges, whole circuit at typical | % of FS | at most 8 | 2.5452 (A) | not a row corner | not a row corner | nominal devices | schematic, unit_array extracted |
| Stack current error at the tested codes, both ranges, whole circuit at every corner | % of FS | at most 8 | 2.5452 (A) | 1.8842 (A) | 3.188 (A) | nominal devices | schematic, unit_array extracted |
| \|DNL\|, low range, with mismatch and the extracted array | LSB | at most 0.5 | 0.15687 (A) | 0.2068 (A) | 0.12554 (A) | worst of 30 samples | schematic, unit_array extracted |
| \|DNL\|, high range, with mismatch and the extracted array | LSB | at most 0.5 | 0.14757 (A) | 0.19941 (A) | 0.12488 (A) | worst of 30 samples | schematic, unit_array extracted |
| \|INL\|, low range, with mismatch | LSB | at most 0.5, stretch | 0.82969 (A) | 1.1265 (A) | 0.60739 (A) | worst of 30 samples | schematic, unit_array extracted |
| \|INL\|, high range, with mismatch | LSB | at most 0.5, stretch | 1.1166 (A) | 1.3776 (A) | 0.89184 (A) | worst of 30 samples | schematic, unit_array extracted |
| Full-scale stack current, low range, nominal devices (4 mA within 8%) | mA | at least 3.68, at most 4.32 | 4.0982 (A) | 4.0692 (A) | 4.1259 (A) | nominal devices | schematic, unit_array extracted |
| Full-scale stack current, high range, nominal devices (16 mA within 8%) | mA | at least 14.72, at most 17.28 | 16.367 (A) | 16.244 (A) | 16.466 (A) | nominal devices | schematic, unit_array extracted |
| Sigma over mean of the low-range full-scale current under mismatch |  | at most 0.15 | 0.068103 (A) | 0.07788 (A) | 0.061065 (A) | sigma/mean of 30 samples | schematic, unit_array extracted |
| Sigma over mean of the high-range full-scale current under mismatch |  | at most 0.1 | 0.044536 (A) | 0.048697 (A) | 0.041848 (A) | sigma/mean of 30 samples | schematic, unit_array extracted |
| Analog-supply ripple at the input gate, below the ripple, 1 to 100 MHz, low range full scale | dB | at least 30 | 53.592 (A) | 54.586 (A) | 50.865 (A) | nominal devices | schematic, unit_array extracted |
| Analog-supply ripple at the input gate, below the ripple, 1 to 100 MHz, high range full scale | dB | at least 30 | 48.098 (A) | 49.454 (A) | 46.036 (A) | nominal devices | schematic, unit_array extracted |
| Worst static VDS of a stacked FET from one third of the PA supply, stack currents 4 to 16 mA | % | at most 20 | 7.1073 (A) | 16.19 (A) | 16.98 (A) | nominal devices | schematic, unit_array extracted |
| Buffer phase margin, least over every code in both ranges | deg | at least 55 | 79.537 (A) | 85.006 (A) | 73.868 (A) | nominal devices | schematic, unit_array extracted |
| Phase margin of the loop that sets the replica gate, least over every code in both ranges | deg | at least 55 | 68.759 (A) | 68.398 (A) | 69.213 (A) | nominal devices | schematic, unit_array extracted |
| Stack current within 1 LSB of its final value after the later supply is up, both supply orders | us | at most 10 | 6.0946 (A) | 7.691 (A) | 4.8887 (A) | nominal devices | schematic, unit_array extracted |
| Stack current settled to 1 LSB after a full-scale code step, high range, up and down, extracted array | us | at most 5 | 2.4373 (A) | 2.878 (A) | 2.007 (A) | nominal devices | schematic, unit_array extracted |
| Current from both supplies, stack excluded, high range full scale | mA | at most 0.7 | 0.56288 (A) | not a row corner | not a row corner | nominal devices | schematic, unit_array extracted |
| Model stack current against the transistors, worst code, both ranges | % of FS | at most 2 | 0.13487 (A) | 0.19766 (A) | 0.085238 (A) | nominal devices | model |
| Self-checking bench of the thermometer decoder, mismatched outputs |  | at most 0 | 0 (A) | not a row corner | not a row corner | nominal devices | RTL |
| Unknown outputs of the decoder from power-up in Icarus |  | at most 0 | 0 (A) | not a row corner | not a row corner | nominal devices | RTL |
| Routing, DRC and antenna violations after the kit's stock flow |  | at most 0 | 0 (A) | not a row corner | not a row corner | nominal devices | routed decoder |
| Worst slack at the slow corner with a 5% derate | ns | at least 0 | 0.985 (A) | not a row corner | not a row corner | nominal devices | routed decoder |
| Worst slack at the fast corner with a 5% derate | ns | at least 0 | 0.3639 (A) | not a row corner | not a row corner | nominal devices | routed decoder |
| RF drive at the input gate lost to the bias network at 2.4 GHz | dB | at most 0.5 | 0.43068 (A) | 0.42344 (A) | 0.43848 (A) | nominal devices | schematic, unit_array extracted |
| Shift of the averaged input gate voltage, read at the buffer output, under a 2.4 GHz tone of +3 dBm available at the RF input, low range full scale | mV | at most 5 | 1.1767 (A) | 0.8199 (A) | 0.8856 (A) | nominal devices | schematic, unit_array extracted |
| Shift of the averaged input gate voltage, read at the buffer output, under a 2.4 GHz tone of +3 dBm available at the RF input, high range full scale | mV | at most 5 | 1.0817 (A) | 1.1805 (A) | 1.5891 (A) | nominal devices | schematic, unit_array extracted |
| Highest voltage between two terminals of any 1.8 V device at power-up: both supply orders with IREF alive, 1 us and 1 ms ramps, VDDA absent, IREF open | V | at most 1.98 | 1.801 (A) | 1.6447 (A) | 1.98 (A) | nominal devices | schematic, unit_array extracted |
| Highest voltage between two terminals of a 1.8 V device on the PA supply's side (replica, buffer, filter, ladder, guard, range mirror output units, bias sinks, stacked FETs) in the same power-up cases | V | at most 1.98 | 1.7546 (A) | 1.6447 (A) | 1.7804 (A) | nominal devices | schematic, unit_array extracted |
| Highest voltage between two terminals of a 1.8 V device on the PA supply's side in the four start-up cases of the startup testbench | V | at most 1.98 | 1.7548 (A) | 1.6171 (A) | 1.7806 (A) | nominal devices | schematic, unit_array extracted |
| Peak stack current in the same power-up cases | mA | at most 20 | 16.39 (A) | 16.308 (A) | 16.474 (A) | nominal devices | schematic, unit_array extracted |
| Least saturation margin (VDS - VDSAT) of the replica cascode MC over every code of both ranges | mV | at least 50 | 910.83 (A) | 763.7 (A) | 1053 (A) | nominal devices | schematic, unit_array extracted |
| Least saturation margin of the range mirror's PMOS output cascode over every code of both ranges | mV | at least 50 | 460.77 (A) | 354.19 (A) | 317.77 (A) | nominal devices | schematic, unit_array extracted |
| Least saturation margin of a unit source and cascode copied onto the array's gate lines and held at the MSB output, at full scale, steering switch in series | mV | at least 50 | 157.42 (A) | 146.35 (A) | 163.42 (A) | nominal devices | schematic, unit_array extracted |
| \|DNL\| of the array's own code currents (thermometer groups and binary units summed by code), extracted layout with mismatch, outputs held at the range mirror's input voltage | LSB | at most 0.5 | 0.13414 (B) | 0.17058 (B) | 0.11384 (B) | worst of 30 samples | extracted layout |

Runs:

- (A) `bash .ci/run`, commit 7bccfda: drive_high at tt nominal, ss_cold nominal, ff_hot nominal; drive_low at tt nominal, ss_cold nominal, ff_hot nominal; flow at tt nominal; function at tt nominal, ss_cold nominal, ff_hot nominal; linearity at tt nominal and 30 samples, ss_cold nominal and 30 samples, ff_hot nominal and 30 samples; logic at tt nominal; model at tt nominal, ss_cold nominal, ff_hot nominal; powerup at tt nominal, ss_cold nominal, ff_hot nominal; rf_isolation at tt nominal, ss_cold nominal, ff_hot nominal; ripple at tt nominal, ss_cold nominal, ff_hot nominal; settling at tt nominal, ss_cold nominal, ff_hot nominal; stability at tt nominal, ss_cold nominal, ff_hot nominal; stack at tt nominal, ss_cold nominal, ff_hot nominal; startup at tt nominal, ss_cold nominal, ff_hot nominal; supply_current at tt nominal.
- (B) `bash .ci/run`, commit 7bccfda: array at tt 30 samples, ss_cold 30 samples, ff_hot 30 samples.

Worst samples: dnl_low at tt: worst of 30 samples (sample 3); dnl_low at ss_cold: worst of 30 samples (sample 3); dnl_low at ff_hot: worst of 30 samples (sample 24); dnl_high at tt: worst of 30 samples (sample 3); dnl_high at ss_cold: worst of 30 samples (sample 3); dnl_high at ff_hot: worst of 30 samples (sample 24); inl_low at tt: worst of 30 samples (sample 1); inl_low at ss_cold: worst of 30 samples (sample 1); inl_low at ff_hot: worst of 30 samples (sample 1); inl_high at tt: worst of 30 samples (sample 1); inl_high at ss_cold: worst of 30 samples (sample 1); inl_high at ff_hot: worst of 30 samples (sample 1); array_dnl at tt: worst of 30 samples (sample 20); array_dnl at ss_cold: worst of 30 samples (sample 20); array_dnl at ff_hot: worst of 30 samples (sample 20).
<!-- END results -->

Runs (A) and (B) are the two `signoff run` commands of `bash .ci/run` (`make test`) on a clean
clone of commit 7bccfda with 8 cores and an empty HOME.

Notes on the results:

- The INL rows are stretch rows and gate nothing. A random gate-voltage offset between the
  one-unit replica and the 64-unit input FET bends the transfer, and a larger replica would not
  fit the bias-current row (design review, case 15).
- The highest device voltage at power-up at ff_hot is the 1.98 V analog supply itself, which
  the power-up testbench prints to six digits.
- The drive rows read the averaged shift at VB, which sets VG1's average through the filter and
  Riso, with a 10 ps step that carries about 0.3 mV of step error against a 2.5 ps run (scratch
  copies of the drive deck at ss_cold, low range, schematic blocks with the extracted unit array,
  commit af9eaa7; note on the drive step error).
- With 1 ms supply ramps the buffer's output oscillates near 10 MHz at every corner and in both
  supply orders, while VPA is below about 2.3 V or while VDDA ramps with VPA already up. It stops
  before either supply reaches its range, and no row misses. The case is open in the design
  review (case 30). The 10 MHz and the 2.3 V come from copies of the power-up deck at ss_cold on
  the design of 4bf3a36, whose circuit is that of 7bccfda, and the corners and orders from
  whole-circuit runs with a 10 ns step on that circuit, all on schematic blocks with the
  extracted unit array (note on the oscillation while a supply ramps).
- The staircase's 1.5 us dwell reads the worst |DNL| up to 0.03 LSB high, the worst |INL| up to
  0.07 LSB low and full scale up to 0.16 % low, measured over the same samples at four times the
  dwell (`make dwell` on the design of 0f59797, schematic blocks with the extracted unit array;
  note on the staircase dwell).

## Figures

The figures below are taken at tt on nominal devices unless the caption says otherwise.

<!-- BEGIN figures -->
Plotted by `scripts/datasheet/datasheet_plots.py` (`make datasheet`), each from the run in its caption.

![Figure 1](plots/transfer.png)

*Figure 1. Stack current against code in both ranges. Run: linearity, tt, nominal devices, commit 4ccb1ca, schematic, unit_array extracted.*

![Figure 2](plots/linearity_nominal.png)

*Figure 2. DNL and INL on nominal devices (|DNL| 0.082 and |INL| 0.046 LSB in the low range, |DNL| 0.067 and |INL| 0.052 LSB in the high range). Run: linearity, tt, nominal devices, commit 4ccb1ca, schematic, unit_array extracted.*

![Figure 3](plots/linearity_worst_sample.png)

*Figure 3. DNL and INL of the mismatch sample with the largest |DNL| over every corner run (|DNL| 0.207 and |INL| 0.116 LSB in the low range, |DNL| 0.187 and |INL| 0.110 LSB in the high range). Run: linearity, ss_cold, sample 29 of 30, commit 4ccb1ca, schematic, unit_array extracted.*

![Figure 4](plots/linearity_worst_inl_sample.png)

*Figure 4. DNL and INL of the mismatch sample with the largest |INL| over every corner run (|DNL| 0.150 and |INL| 1.114 LSB in the low range, |DNL| 0.200 and |INL| 1.433 LSB in the high range). Run: linearity, ss_cold, sample 26 of 30, commit 4ccb1ca, schematic, unit_array extracted.*

![Figure 5](plots/settling.png)

*Figure 5. Full-scale code step in the high range, and the error after each edge against the 1 LSB band (dashed) and the 5 us limit (dotted). Run: settling, tt, nominal devices, commit 4ccb1ca, schematic, unit_array extracted.*

![Figure 6](plots/ripple.png)

*Figure 6. VDDA ripple rejection at VG1 at full scale, the 1 to 100 MHz band shaded and the 30 dB limit dashed. Run: ripple, tt, nominal devices, commit 4ccb1ca, schematic, unit_array extracted.*

![Figure 7](plots/model.png)

*Figure 7. Real-number model against the transistors' staircase at every code, worst 0.16 % of full scale, against the 2 % limit (dashed). Run: model, tt, nominal devices, commit 4ccb1ca, model against schematic with unit_array extracted.*
<!-- END figures -->

Every figure above comes from the folders of the CI run of commit 4ccb1ca, before the choke model,
the ladder of twenty-four units, the replica's deep n-well and thick cascode, and the capacitor on
the range mirror's cascode bias, and before the replica's drain moved to FET2's drain. They were
not redrawn from the run of 7bccfda, whose full scale in the table differs from that run's by up to
2.2 % (ff_hot, low range).

### Drawn unit array

![Unit current array as drawn](unit_array.png)

*Unit current array, 295.8 by 238.2 um, drawn by `layout/unit_array.tcl` in Magic and plotted
from its GDS by `layout/plot_unit_array.py` (`make picture`). The placement map and the array's
sign-off figures are in the unit array layout note.*

### Model and decoder

The real-number model (`model/stack_bias.sv`) is plotted against the transistors' staircase in
the figures above, from the model testbench of the run named in its caption. Its parameters and
limits are in the model note, and its records over 1,000 parameter draws are in the model
records. The decoder's self-checking testbench, its power-up test in Icarus and its OpenROAD flow
give the decoder rows of the results table; the decoder note describes them.

## Not covered yet

- The nominal plots are taken at tt alone. Start-up, power-up, loop gain, RF isolation and the
  drive shift have rows in the table but no plot.
- The worst mismatch sample and the model are plotted only from a run that holds the linearity
  samples and the model testbench, which `make datasheet` does not make on its own.

## Regenerating

`make datasheet` runs the linearity, settling and ripple testbenches at tt on nominal devices,
one at a time on two cores (`signoff sim ... --samples 0 -j 2`), stamps each output folder with
its commit, and then rewrites the plots under `doc/plots/` and the two marked sections of this
file. It is not part of CI. The table, the worst-sample plot and the model plot can be taken
from the folders of a whole sign-off run once each is stamped with the commit it ran:

    python3 scripts/datasheet/datasheet_runs.py stamp build/signoff/stack_bias --commit HASH signoff run signoff/stack_bias.toml
    python3 scripts/datasheet/datasheet_runs.py stamp build/signoff/unit_array --commit HASH signoff run signoff/unit_array.toml
    make datasheet MISMATCH_RUN=build/signoff/stack_bias MODEL_RUN=build/signoff/stack_bias \
        TABLE_RUNS="build/signoff/stack_bias build/signoff/unit_array"

A run folder without a stamp, a missing or garbled data file, or a row that two runs both give
stops the generators with an error.
