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
| VG2, VG3 | output | VB + 5/12 and VB + 10/12 of (VPA - VB) | upper gates, each through 50 kOhm |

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
(two fingers of 8 um by 0.15 um), with 2 pF gate capacitors on VG2 and VG3, an 8 nH choke of
Q = 15 at 2.4 GHz, and 2 pF couplings to 50 Ohm at the RF input and output.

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
| gate_ladder | res_high_po | twelve equal units from VB to VPA, taps T2 and T3 |
| gate_guard | nfet_g5v0d10v5, res_high_po | pull-downs on VB, VF and G, released by a current mirrored from IREF |
| supply_decap | cap_mim_m3_1, res_generic_po | 10 pF in series with 10 Ohm across VDDA, to damp the feed |

## Results

Each row of the sign-off configurations (`signoff/stack_bias.toml` with its locked limits, and
`signoff/unit_array.toml`) is given at tt, ss_cold and ff_hot. A value's letter names the run it
comes from, listed below the table. Mismatch rows give the worst of the run's fixed-seed samples,
or the statistic that the row names. The view column says which netlist was simulated. In every
whole-circuit testbench the unit array is its extracted layout and the other blocks are
schematics with estimated wire loads. The array's own DNL row is judged on its extracted layout
alone, and the model row compares the real-number model with the transistors. A cell reads "not
run" where no run of the table covers that row at that corner, and "not a row corner" where the
row is defined at tt alone (the bias current at typical, the decoder bench and flow, which have no
process corner).

<!-- BEGIN results -->
<!-- END results -->

## Figures

The figures below are taken at tt on nominal devices unless the caption says otherwise.

<!-- BEGIN figures -->
<!-- END figures -->

### Drawn unit array

![Unit current array as drawn](unit_array.png)

*Unit current array, 295.8 by 238.2 um, drawn by `layout/unit_array.tcl` in Magic and plotted
from its GDS by `layout/plot_unit_array.py` (`make picture`). The placement map and the array's
sign-off figures are in the unit array layout note.*

### Model and decoder

The real-number SystemVerilog model's stack current against the transistors, code by code in
both ranges, belongs here with the run that made it, together with the decoder's self-checking
bench, its reset test in Icarus and its OpenROAD flow figures. Their rows are in the results
table above (model agreement, decoder bench, reset, flow violations and slack).

## Not covered yet

- The worst mismatch sample's DNL and INL are plotted only from a run that holds linearity
  samples, which the datasheet runs do not make.
- The model curve and the decoder's figures are not plotted.
- The plots are taken at tt alone. Start-up, power-up, loop gain and RF isolation have rows in
  the table but no plot.

## Regenerating

`make datasheet` runs the linearity, settling and ripple testbenches at tt on nominal devices,
one at a time on two cores (`signoff sim ... --samples 0 -j 2`), stamps each output folder with
its commit, and then rewrites the plots under `doc/plots/` and the two marked sections of this
file. It is not part of CI. The table and the worst-sample plot can be taken from the folders of a
whole sign-off run once each is stamped with the commit it ran:

    python3 scripts/datasheet/datasheet_runs.py stamp build/signoff/stack_bias --commit HASH signoff run signoff/stack_bias.toml
    python3 scripts/datasheet/datasheet_runs.py stamp build/signoff/unit_array --commit HASH signoff run signoff/unit_array.toml
    make datasheet MISMATCH_RUN=build/signoff/stack_bias TABLE_RUNS="build/signoff/stack_bias build/signoff/unit_array"

A run folder without a stamp, a missing or garbled data file, or a row that two runs both give
stops the generators with an error.
