# Stack bias DAC

A 6-bit bias DAC in SKY130 that sets the quiescent current of a three-FET stacked 2.4 GHz power
amplifier, 0 to 4 mA or 0 to 16 mA, untrimmed, over corners and mismatch, while digital logic
rattles its 1.8 V analog supply. A cascoded PMOS current-steering DAC makes a reference current,
a range mirror scales it by 4 or 16 onto the PA supply, and a replica of the stack's input finger
turns it into a gate voltage that a two-stage buffer copies through an RC low-pass onto the input
gate. A resistor ladder on the PA supply sets the two upper gates, and a guard holds the gates
low until the reference current is alive. The unit current array is drawn in Magic and every
whole-circuit testbench simulates its extracted layout. A real-number SystemVerilog model, with
its parameters taken from block simulations at each corner, stands in for the transistors in
chip simulations. The datasheet is `doc/datasheet.md`.

```
 IREF ─► unit_array ─► steer_switch x10 ─► range_mirror ─X─► replica ─G─► buffer ─VB─► gate_filter ─VF─► Riso ─► VG1
 CODE[5:3] ─► thermo_decoder ─┘   CODE[2:0] ─┘   RANGE ─┘       │  ▲ floor, level shift    │
                                     bias_mirrors ─► every bias  └─ MC gate on T2 ◄─ gate_ladder (foot on VB) ─► VG2, VG3
                                     gate_guard: holds VB, VF and G low until IREF is alive
 VDDA: unit_array, steer_switch, thermo_decoder, range_mirror input side, bias master, supply_decap
 VPA:  range_mirror output side, bias sinks, replica, buffer (through its own RC), gate_filter, gate_ladder, gate_guard
```

## Results

The figures below come from the CI run of commit 4ccb1ca on a clean clone (`bash .ci/run`, empty
HOME, 8 cores). The unit array is its extracted layout in every transistor row, and every other
block is its schematic with estimated wire loads. Mismatch rows give the worst of 30 fixed-seed
samples at each corner; the other rows use nominal devices. The model row compares the
real-number model with those transistors, and the decoder rows come from its RTL in Icarus and
its routed layout.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Stack current error at the tested codes (% of FS) | at most 8 | 2.54 | 0.61 | 5.50 | met |
| \|DNL\| low range, 30 samples (LSB) | at most 0.5 | 0.153 | 0.207 | 0.125 | met |
| \|DNL\| high range, 30 samples (LSB) | at most 0.5 | 0.159 | 0.200 | 0.147 | met |
| \|INL\| low range, 30 samples (LSB) | at most 0.5, stretch | 0.91 | 1.11 | 0.76 | missed, stretch |
| \|INL\| high range, 30 samples (LSB) | at most 0.5, stretch | 1.26 | 1.43 | 1.15 | missed, stretch |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.098 | 4.018 | 4.218 | met |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.32 | 16.05 | 16.73 | met |
| Full-scale sigma over mean, low range | at most 0.15 | 0.054 | 0.063 | 0.048 | met |
| Full-scale sigma over mean, high range | at most 0.10 | 0.036 | 0.040 | 0.033 | met |
| VDDA ripple rejection at VG1, 1 to 100 MHz, low range (dB) | at least 30 | 54.7 | 53.5 | 52.5 | met |
| VDDA ripple rejection at VG1, 1 to 100 MHz, high range (dB) | at least 30 | 48.7 | 49.9 | 46.6 | met |
| Worst stacked-FET VDS from VPA/3, 4 to 16 mA (%) | at most 20 | 7.5 | 13.8 | 7.2 | met |
| Buffer phase margin, every code, both ranges (deg) | at least 55 | 78.7 | 84.4 | 72.6 | met |
| Replica loop phase margin, every code, both ranges (deg) | at least 55 | 70.9 | 73.9 | 68.2 | met |
| Start-up after the later supply, both orders (us) | at most 10 | 6.10 | 7.70 | 4.89 | met |
| Settling after a full-scale code step, high range (us) | at most 5 | 2.44 | 2.87 | 2.01 | met |
| Bias current from both supplies, high range full scale (mA) | at most 0.7 | 0.464 | | | met |
| \|DNL\| of the drawn array alone, 30 samples (LSB) | at most 0.5 | 0.134 | 0.171 | 0.114 | met |
| RF drive lost to the bias network at 2.4 GHz (dB) | at most 0.5 | 0.430 | 0.423 | 0.438 | met |
| Averaged VG1 shift under a 0 dBm 2.4 GHz drive (mV) | at most 5 | 0.24 | 2.09 | 0.56 | met |
| Highest voltage across a 1.8 V device at power-up (V) | at most 1.98 | 1.801 | 1.621 | 1.9799997 | met |
| Peak stack current at power-up (mA) | at most 20 | 16.33 | 16.07 | 16.74 | met |
| Least VDS - VDSAT of the replica cascode MC (mV) | at least 50 | 651 | 1068 | 261 | met |
| Least VDS - VDSAT of the PMOS output cascode (mV) | at least 50 | 745 | 298 | 1211 | met |
| Least VDS - VDSAT of a unit and its cascode at full scale (mV) | at least 50 | 157 | 146 | 163 | met |
| Model stack current against the transistors, worst code, both ranges (% of FS) | at most 2 | 0.162 | 0.181 | 0.191 | met |
| Decoder self-checking testbench, mismatched outputs | 0 | 0 | | | met |
| Decoder outputs unknown after power-up in Icarus | 0 | 0 | | | met |
| Decoder flow: routing, DRC and antenna violations | 0 | 0 | | | met |
| Decoder flow: worst slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.985 and 0.364 | | | met |

The rows down to the bias current, and the model and decoder rows at the end, are the
specification's. The array's DNL row is the drawn array's own, judged by `signoff/unit_array.toml`
with zero DRC errors and an LVS match. The seven rows after it are the project's own, from its
design review. The INL rows are stretch rows and gate
nothing: a random gate-voltage offset of about 6.5 mV sigma between the one-unit replica and the
64-unit input FET bends the transfer, and a larger replica does not fit the bias-current row
(design review, case 15). The power-up voltage at ff_hot is the 1.98 V analog supply itself,
printed by signoff as 1.98. Start-up at ss_cold is 7.70 us on the drawn array against 7.48 us on
the schematic; the aim of 7.5 us is met only on the schematic. The four planted faults were
caught in this run: a cascode gate in the array's layout by LVS, the replica cascode on the wrong
ladder tap and a range mirror with one high-range unit missing by the function row, and a
thermometer threshold off by one in the decoder's RTL by its testbench. The verdicts were
`SIGNOFF PASS` for the unit array and `SIGNOFF PASS` for the whole DAC, and the pending list is
empty.

| CI run of 4ccb1ca, clean clone, empty HOME | Wall time | CPU time |
|---|---|---|
| 8 cores | 14.9 min | 96.0 min |
| 2 cores (`taskset -c 0,1 bash .ci/run`) | 48.7 min | 93.1 min |

CI grew from 14.2 and 47.9 min of wall time (run of ebc62ba) with the model, decoder and flow
testbenches and the two new faults, which took CPU time from 93.8 to 96.0 min on 8 cores. On 8
cores the wall time is set by the drive testbench (6.5 to 6.9 min a corner), which signoff starts
after the rows of the specification, the model testbench among them.

The two runs gave the same figures to every digit. The longest single ngspice run was 7.3 min
(8 cores), one range of the stability testbench at ss_cold. The block testbenches at the crossings of the specification's ranges are in `doc/crossings.md`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | DAC, decoder, range mirror input side, bias master |
| VPA | supply | 3.0 to 3.6 V | range mirror output side, replica, buffer, ladder, guard; the PA drain through its choke |
| VSS | ground | 0 V | common ground; the replica and stack sources meet at one point |
| IREF | input | about VDDA - 0.9 V | 10 uA drawn out of the reference diode by the system |
| CODE[5:0] | input | VDDA CMOS | static code, 0 to 63 |
| RANGE | input | VDDA CMOS | 0: 0 to 4 mA, 1: 0 to 16 mA |
| VG1 | output | 0 to 0.95 V | input gate, through the low-pass and Riso |
| VG2, VG3 | output | VB + 5/12 and 10/12 of VPA - VB | upper gates, through 50 kOhm |

The stack current is I = 64 x 4 x R x code x IREF/40, with R = 1 or 4, so an LSB is 64 uA in the
low range and 256 uA in the high range. A keep-alive current into the range mirror input holds
its diodes near conduction at code 0, where the stack then carries 19 uA (low range) and 77 uA
(high range) at tt, about 0.3 LSB (extracted array, the linearity testbench in the CI run of
ebc62ba).

## Use

The circuits are hand-written SPICE in `design/`, one block a file, joined in
`design/stack_bias.spice`. The unit array's layout is drawn by `layout/unit_array.tcl` in Magic.
The testbenches are plain ngspice decks in `benches/`, with the three-FET stack in
`benches/pa_stack.spice` (written by `scripts/write_pa_stack.py`) and the shared supplies,
reference and code drivers in `benches/rig.spice`. The decoder is `rtl/thermo_decoder.sv`,
synthesised to sky130_fd_sc_hd cells by Yosys during the build. The real-number model is
`model/stack_bias.sv`, with its typical parameters in `model/stack_bias_params.svh` (written by
`make model`); the model testbench of CI writes its own at each corner.

| Command | What it does |
|---|---|
| `make` | the main job: builds the decoder and the array layout, and runs the whole circuit in transient at typical, printing the stack current at codes 0, 1, 8, 31, 32 and 63 of both ranges |
| `make test` | the tests: the project's own unit tests, then `signoff run` on `signoff/unit_array.toml` and `signoff/stack_bias.toml`, then `signoff/pending` |
| `make layout` | draws the unit array into `build/layout/unit_array.gds` |
| `make picture` | remakes `doc/unit_array.png` from the GDS |
| `make blocks BENCH=name CORNER=tt` | runs one block testbench of `benches/blocks/` |
| `make crossings` | runs each block's shortest testbench and the function, stack and settling testbenches at the crossings, and writes `doc/crossings.md` (outside CI) |
| `make stability-density` | runs both loops at every code and corner at 6 and 40 points a decade (outside CI) |
| `make inl-cause CORNER=ss_cold SAMPLE=14` | prints one mismatch sample's stack current against 64 times the replica current, code by code (outside CI) |
| `make logic` | runs the decoder's self-checking testbench and power-up test in Icarus around the model |
| `make flow` | takes the decoder through the stock OpenROAD flow and prints its violations and slack |
| `make model` | remakes `model/stack_bias_params.svh` from the model's block runs at tt |
| `make records` | runs the model's block testbenches with mismatch and 1,000 parameter draws through the model, and writes `doc/model_records.md` (outside CI; `RECORD_JOBS=3` runs three samples at a time) |
| `make datasheet` | runs the testbenches behind the datasheet's plots and rewrites its plots and results table (outside CI, needs matplotlib) |

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice, Yosys,
Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenSTA, the OpenROAD flow scripts under
`$FLOW_HOME`, GNU make and Python 3, and the sky130A kit under `$PDK_ROOT`. `make datasheet` also
needs matplotlib (`python3 -m pip install matplotlib`), which CI does not use. `signoff
run` ends with one line: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list in `signoff/pending`, which holds every row not met yet and
every part not built yet; CI prints it.

## Documents

- `doc/datasheet.md`: ports, operating conditions, every row at each corner with its view, and plots.
- `doc/model.md` and `doc/model_records.md`: the real-number model, its parameters and its records.
- `doc/decoder.md`: the thermometer decoder, its testbenches and its OpenROAD flow.
- `doc/design_review.rst`: the review of the plan, the cases met since, and the runs that cover them.
- `doc/unit_array.md`: the drawn array, its placement map and its sign-off figures.
- `doc/crossings.md`: every block's result at the crossings.
- `doc/notes/`: each design failure met so far, with its cause and fix.
