# Unit current array layout

The unit array is drawn by `layout/unit_array.tcl`, which Magic runs in batch (`make layout`).
Every device comes from the PDK's own generators in `sky130A.tcl`, and the script adds the
wiring, the taps and the port labels. The GDS is written to `build/layout/unit_array.gds` and is
never committed. The schematic stays `design/unit_array.spice`, in which each group is one kit
device with `mult` and `m`; the layout draws every unit apart, and LVS merges them again.

## Unit cell

A unit is the w=3 l=12 pfet_01v8_lvt source with its w=1 l=0.5 cascode placed to its left, both
with their gate contacts at the bottom and their diffusion tops level. The cascode source and the
unit drain are joined in metal 1, and an n-well tap beside the unit source ties the well to VDDA.
Five metal 1 stubs leave each unit at fixed places: output, inner node and VDDA rise into the
channel above, and the two gates drop into the channel below. Every stub crosses its whole
channel, so a single via picks the track, and every unit cell is the same.

The unit pitch is 15.3 um across and 12.69 um up. The row pitch follows from the widest
channel, which holds 20 metal 2 tracks at 0.44 um.

## Placement

The 139 working units and four dummies fill 13 rows of 11, inside a ring of dummy units. Each
group is placed in pairs that are point-symmetric about the centre, and B0 takes the centre cell,
so the centroid of every group falls on the array centre in both axes. The script counts each group's units and sums
their offsets from the centre before it draws anything, and stops if a count or a sum is wrong.

The code units fill the central 7 by 9 block. The unary groups were dealt in a serpentine order
over the cells sorted by distance from the centre, so each holds near and far units alike and
spans at least four rows and six columns. The binary units B2 and B1 take cells at about the mean
distance of the unary units. The reference units surround the code block, and the always-on units
fill the outer rows.

The map below is the array as drawn, top row first. RF is a reference unit and DM a dummy.

| | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 15 | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM |
| 14 | DM | DM | AB | AB | AB | AB | AR | AB | AB | AB | AB | DM | DM |
| 13 | DM | AB | AB | RF | AB | AB | AR | AB | AB | RF | AB | AB | DM |
| 12 | DM | RF | RF | RF | RF | RF | RF | RF | RF | RF | RF | RF | DM |
| 11 | DM | RF | U2 | U6 | U2 | U1 | U4 | B2 | U3 | U7 | U1 | RF | DM |
| 10 | DM | RF | U4 | U4 | U3 | U7 | U5 | U7 | U2 | U5 | U3 | RF | DM |
| 9 | DM | RF | U6 | B2 | U6 | U3 | U1 | U4 | U5 | U1 | U5 | RF | DM |
| 8 | DM | RF | U7 | B1 | U6 | U2 | B0 | U2 | U6 | B1 | U7 | RF | DM |
| 7 | DM | RF | U5 | U1 | U5 | U4 | U1 | U3 | U6 | B2 | U6 | RF | DM |
| 6 | DM | RF | U3 | U5 | U2 | U7 | U5 | U7 | U3 | U4 | U4 | RF | DM |
| 5 | DM | RF | U1 | U7 | U3 | B2 | U4 | U1 | U2 | U6 | U2 | RF | DM |
| 4 | DM | RF | RF | RF | RF | RF | RF | RF | RF | RF | RF | RF | DM |
| 3 | DM | AB | AB | RF | AB | AB | AR | AB | AB | RF | AB | AB | DM |
| 2 | DM | DM | AB | AB | AB | AB | AR | AB | AB | AB | AB | DM | DM |
| 1 | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM | DM |

A dummy is a full unit with its output, inner node, both gates and source on VDDA. There are 52
in the ring and four more in the corners of the outer rows, 56 in all.

## Wiring

- Each channel carries, packed in a fixed order, VDDA, the gate lines (G and C, or GREF and IREF
  for reference units) of the row above, and the outputs and inner nodes of the row below.
- The inner node of every group with more than one unit (SU1 to SU7, SB2, SB1, SAB, SAR, SREF)
  has its own tracks and straps, so each group shares one source-to-cascode node as in the
  schematic. LVS merges parallel devices but not series stacks, so this tie is needed for a match.
- Metal 3 straps at the grid edges join each net's tracks. The outputs and VDDA leave on the
  right, the inner nodes and gate lines on the left.
- The output straps, IREF and the right VDDA strap run to the top edge, where the ports are
  labelled on metal 3. VSS is labelled on metal 1 over the guard ring of the level-shift
  resistor.

The three res_high_po resistors lie below the grid, each with its own p-tap guard ring, which is
the only substrate contact and so the VSS port. The twelve 32 by 32 um MIM capacitors form two
columns of six left of the straps, G on one and C on the other, with every bottom plate on VDDA.
The n-well under the grid is one region on VDDA.

| Port | Metal | Place |
|---|---|---|
| VDDA | 3 | right VDDA strap, top edge |
| VSS | 1 | level-shift resistor guard ring |
| IREF | 3 | left IREF strap, top edge |
| U1 to U7, B2, B1, B0, AB, AR | 3 | right straps, top edge |

The block measures 295.8 by 238.2 um. `doc/unit_array.png` is made from the GDS by
`layout/plot_unit_array.py` (`make picture`) and is committed with it.

## Testbench

`benches/array.sp` drives the array alone with the rig's reference (10 uA with 10 MOhm and
1 pF), measures each group's current and forms the current of every code from 0 to 63 as the sum
of the thermometer groups and binary units that the code turns on. It prints the largest |DNL|
against the end-point LSB as `dnl_lsb`.

The code outputs are held at the voltage of node OUT, the range mirror input, at code 32 in an
operating point of the whole circuit (schematic, `signoff sim` of a one-off deck at commit 57fec20).
AB and AR are held at their own voltages from the same runs. The deck tells the corner by its
supply.

| Corner | OUT (V) | AB (V) | AR (V) |
|---|---|---|---|
| tt | 0.618 | 0.552 | 0.742 |
| ss_cold | 0.674 | 0.618 | 0.792 |
| ff_hot | 0.572 | 0.496 | 0.698 |

Across codes 1 to 63 OUT moves by about 0.19 V at tt (0.469 to 0.661 V, same runs). Every
output is held at the same voltage, so another choice in this range scales all groups alike and
leaves the DNL unchanged to first order.

## Results

The figures below come from the extracted layout, from `signoff run signoff/unit_array.toml -j 2`
at commit 57fec20. The DNL rows give the worst of 30 fixed-seed mismatch samples.

| Check | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| DRC, KLayout deck and Magic | | | | 0 errors |
| LVS | | | | match |
| \|DNL\| of the array alone (LSB), at most 0.5 | 0.134 | 0.171 | 0.114 | met |

All three corners reach their worst value in sample 20. The nominal array gives a full scale of
15.95 uA at tt, the same to four digits on the schematic and the extracted layout.

The planted fault `tests/faults/reference_cascode_gate.patch` puts the reference cascode gates on
the C line. `signoff run signoff/unit_array.toml --only faults -j 2` shows LVS catching it.

## Whole circuit on the extracted array

In `signoff/stack_bias.toml` the array has its `layout` key, so every whole-circuit testbench
simulates the extracted array once `make layout` has written the GDS. The linearity testbench
reads the array margins from a unit copied into its deck, because extraction renumbers the drawn
devices. We ran three testbenches at tt on nominal devices, each with and without `--schematic`
(`signoff sim signoff/stack_bias.toml BENCH --corner tt --samples 0`, commit 57fec20). Times are
the wall time of the one ngspice run.

| Testbench | Extracted array | Schematic array | Time, extracted | Time, schematic |
|---|---|---|---|---|
| settling | 2.437 us | 2.420 us | 21 s | 6.5 s |
| linearity, DNL low and high (LSB) | 0.074, 0.062 | 0.065, 0.056 | 102 s | 15.4 s |
| linearity, array margin (mV) | 157.42 | 157.42 | | |
| stability, buffer and replica PM (deg) | 78.68, 71.07 | 78.68, 71.08 | 322 s | 169 s |

Most of the linearity cost comes from VDDA ringing against the testbench's 1 nH feed after every
code edge. The layout note "Unit array layout: failures met" gives the measurements.
