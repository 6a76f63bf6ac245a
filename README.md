# Stack bias DAC

A 6-bit bias DAC in SKY130 that sets the quiescent current of a three-FET stacked 2.4 GHz power
amplifier, 0 to 4 mA or 0 to 16 mA, untrimmed, over corners and mismatch, while digital logic
rattles its 1.8 V analog supply. A cascoded PMOS current-steering DAC makes a reference current,
a range mirror scales it by 4 or 16 onto the PA supply, and a replica of the stack's input finger,
under cascodes that stand in for FET2 and FET3, turns it into a gate voltage that a two-stage buffer copies through an RC low-pass onto the input
gate. A resistor ladder on the PA supply sets the two upper gates, and a guard holds the gates
low until the reference current is alive. The unit current array is drawn in Magic and every
whole-circuit testbench simulates its extracted layout. A real-number SystemVerilog model, with
its parameters taken from block simulations at each corner, stands in for the transistors in
chip simulations. The datasheet is `doc/datasheet.md`.

```
 IREF ─► unit_array ─► steer_switch x10 ─► range_mirror ─X─► replica ─G─► buffer ─VB─► gate_filter ─VF─► Riso ─► VG1
 CODE[5:3] ─► thermo_decoder ─┘   CODE[2:0] ─┘   RANGE ─┘       │  ▲ floor, level shift    │
                                     bias_mirrors ─► every bias  └─ MC on T2, XMT on T3 ◄─ gate_ladder (foot on VB) ─► VG2, VG3
                                     gate_guard: holds VB, VF and G low until IREF is alive
 VDDA: unit_array, steer_switch, thermo_decoder, range_mirror input side, bias master, supply_decap
 VPA:  range_mirror output side, bias sinks, replica, buffer (through its own RC), gate_filter, gate_ladder, gate_guard
```

## Results

The figures below come from the CI run of commit 7bccfda on a clean clone (`bash .ci/run`, empty
HOME, 8 cores). The unit array is its extracted layout in every transistor row, and every other
block is its schematic with estimated wire loads and, for the replica, its deep n-well junctions.
Mismatch rows give the worst of 30 fixed-seed samples at each corner; the other rows use nominal
devices. The model row compares the real-number model with those transistors, and the decoder
rows come from its RTL in Icarus and its routed layout. The PA choke is 8 nH with 0.2 Ohm of DC
resistance in every row but the stack's, which runs 0.2 and 8 Ohm.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Stack current error at the tested codes (% of FS) | at most 8 | 2.55 | 1.88 | 3.19 | met |
| \|DNL\| low range, 30 samples (LSB) | at most 0.5 | 0.157 | 0.207 | 0.126 | met |
| \|DNL\| high range, 30 samples (LSB) | at most 0.5 | 0.148 | 0.199 | 0.125 | met |
| \|INL\| low range, 30 samples (LSB) | at most 0.5, stretch | 0.83 | 1.13 | 0.61 | missed, stretch |
| \|INL\| high range, 30 samples (LSB) | at most 0.5, stretch | 1.12 | 1.38 | 0.89 | missed, stretch |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.098 | 4.069 | 4.126 | met |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.37 | 16.24 | 16.47 | met |
| Full-scale sigma over mean, low range | at most 0.15 | 0.068 | 0.078 | 0.061 | met |
| Full-scale sigma over mean, high range | at most 0.10 | 0.045 | 0.049 | 0.042 | met |
| VDDA ripple rejection at VG1, 1 to 100 MHz, low range (dB) | at least 30 | 53.6 | 54.6 | 50.9 | met |
| VDDA ripple rejection at VG1, 1 to 100 MHz, high range (dB) | at least 30 | 48.1 | 49.5 | 46.0 | met |
| Worst stacked-FET VDS from VPA/3, 4 to 16 mA, choke 0.2 and 8 Ohm (%) | at most 20 | 7.1 | 16.2 | 17.0 | met |
| Buffer phase margin, every code, both ranges (deg) | at least 55 | 79.5 | 85.0 | 73.9 | met |
| Replica loop phase margin, every code, both ranges (deg) | at least 55 | 68.8 | 68.4 | 69.2 | met |
| Start-up after the later supply, both orders (us) | at most 10 | 6.09 | 7.69 | 4.89 | met |
| Settling after a full-scale code step, high range (us) | at most 5 | 2.44 | 2.88 | 2.01 | met |
| Bias current from both supplies, high range full scale (mA) | at most 0.7 | 0.563 | | | met |
| \|DNL\| of the drawn array alone, 30 samples (LSB) | at most 0.5 | 0.134 | 0.171 | 0.114 | met |
| RF drive lost to the bias network at 2.4 GHz (dB) | at most 0.5 | 0.431 | 0.423 | 0.438 | met |
| Averaged gate bias shift under +3 dBm at 2.4 GHz, low range, read at VB (mV) | at most 5 | 1.18 | 0.82 | 0.89 | met |
| Averaged gate bias shift under +3 dBm at 2.4 GHz, high range, read at VB (mV) | at most 5 | 1.08 | 1.18 | 1.59 | met |
| Highest voltage across a 1.8 V device at power-up (V) | at most 1.98 | 1.801 | 1.645 | 1.98 | met |
| Highest voltage across a 1.8 V device on the PA side at power-up (V) | at most 1.98 | 1.755 | 1.645 | 1.780 | met |
| Highest voltage across a 1.8 V device on the PA side at start-up (V) | at most 1.98 | 1.755 | 1.617 | 1.781 | met |
| Peak stack current at power-up (mA) | at most 20 | 16.39 | 16.31 | 16.47 | met |
| Least VDS - VDSAT of the replica cascode MC (mV) | at least 50 | 911 | 764 | 1053 | met |
| Least VDS - VDSAT of the PMOS output cascode (mV) | at least 50 | 461 | 354 | 318 | met |
| Least VDS - VDSAT of a unit and its cascode at full scale (mV) | at least 50 | 157 | 146 | 163 | met |
| Model stack current against the transistors, worst code, both ranges (% of FS) | at most 2 | 0.135 | 0.198 | 0.085 | met |
| Decoder self-checking testbench, mismatched outputs | 0 | 0 | | | met |
| Decoder outputs unknown after power-up in Icarus | 0 | 0 | | | met |
| Decoder flow: routing, DRC and antenna violations | 0 | 0 | | | met |
| Decoder flow: worst slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.985 and 0.364 | | | met |

The rows down to the bias current, and the model and decoder rows at the end, are the
specification's. The array's DNL row is the drawn array's own, judged by `signoff/unit_array.toml`
with zero DRC errors and an LVS match. The rows after it are the project's own, from its design
review. The verdicts were `SIGNOFF PASS` for the unit array and `SIGNOFF PASS` for the whole DAC,
and the pending list holds the project's own rows for the CI time and the two crossings that miss.
Said plainly:

- The INL rows are stretch rows and gate nothing: a random gate-voltage offset of about 6.5 mV
  sigma between the one-unit replica and the 64-unit input FET bends the transfer, and a larger
  replica does not fit the bias-current row (design review, case 15).
- The staircase reads each code after 1.5 us. Over the same 30 samples read at four times that
  dwell (`make dwell`, design of 0f59797), the worst-sample |DNL| read in CI is up to 0.03 LSB
  high, the worst-sample |INL| up to 0.07 LSB low and full scale 0.04 to 0.16 % low. These are
  the measured uncertainties of those rows (note on the staircase dwell).
- The drive rows judge the average of VB, which sets VG1's average through the filter and Riso,
  because VG1's own average carries the integrator's charge error at any step that CI can afford.
  At 10 ps VB carries about 0.3 mV of step error against a 2.5 ps run (note on the drive step
  error).
- `make drive-record` (commit 6582878) ran both ranges at 0 and +3 dBm at every corner and read
  each again 1 us later, on the design before the replica's drain moved to FET2's drain. The worst
  shift was 2.24 mV (ss_cold, high range, +3 dBm, later window). In two cases at ss_cold the later
  read moved by 0.22 and 0.24 mV, just over the 0.2 mV that counts as settled, so CI's window reads
  those cases up to 0.24 mV small (`doc/drive_record.md`). 0 dBm was worse than +3 dBm only in the
  high range at tt, by 0.18 mV in CI's window, so CI runs +3 dBm. The record was not rerun on
  today's replica, and neither were `make dwell`, `make records`, `make stability-density` and the
  datasheet's plots.
- The power-up voltage at ff_hot is the 1.98 V analog supply itself.
- Eight of the 31 linearity runs at ss_cold (samples 2, 7, 8, 10, 20, 21, 22 and 25) found their
  operating point only through ngspice's transient fallback, against one before the replica's
  drain moved, and signoff notes it. Their |DNL| figures (0.078 to 0.180 LSB) lie inside the
  others' spread (0.066 to 0.207 LSB), and each staircase holds code 0 for 8 us before its first
  read.
- With 1 ms supply ramps the buffer's output oscillates near 10 MHz at every corner and in both
  supply orders, while VPA is below about 2.3 V or while VDDA ramps with VPA already up. It stops
  before either supply reaches its range, and no row misses, but it costs the power-up testbench
  about 5 CPU minutes at ss_cold. It is open (design review, case 30). The 10 MHz, the 2.3 V and
  the cost come from copies of the power-up deck at ss_cold on the design of 4bf3a36, whose
  circuit is that of 7bccfda, and the corners and orders from whole-circuit runs with a 10 ns
  step on that circuit, all on schematic blocks with the extracted unit array (note on the
  oscillation while a supply ramps).
- The crossings (`make crossings`, `doc/crossings.md`, design of d6da382) met 133 of 135 results.
  The two misses are the power-up device voltage at ff, -40 C, 1.98 V (1.98052 V) and at ss, 85 C,
  1.98 V (1.98668 V), each a floating node inside a kit cell of the decoder that stands above VDDA
  (note on the crossings).

| CI run of 7bccfda, clean clone, empty HOME, nothing else running | Wall time | CPU time |
|---|---|---|
| 8 cores | 18.1 min | 127.3 min |
| 2 cores (`taskset -c 0,1 bash .ci/run`) | 67.0 min | 129.1 min |

The CPU times are `/usr/bin/time` around `bash .ci/run`. The two runs gave the same values.csv, and both ended in `SIGNOFF PASS` for
the unit array and for the whole DAC. The aims of 12 minutes on 8 cores and 35 on 2 are missed, and
so is the bound of 45 minutes on 2 cores. signoff/pending says so. The longest single run of the 2-core run was a drive run of 7.82 CPU minutes. The staircase now has
50 ns code edges and the stability testbench runs every code of a range in one ngspice process,
which cut linearity from 52.9 to 36.5 and stability from 13.6 to 8.2 CPU minutes in runs of one
testbench at a time (note on the CI cost). The drive testbenches step 80,000 times at 10 ps with
about 3.2 Newton iterations a step, and no change that keeps their figure made them cheaper. In a
full run each drive run took over 7 CPU minutes, over the 6 minutes allowed for one run.

The CPU time of each testbench in the 8-core run, summed over corners, samples and the planted
faults' reruns, was sampled from /proc by `scripts/bench_cost.py` (processes working under
`build/signoff`; signoff's own Python is not counted):

| Testbench | Runs | CPU minutes | Longest run (CPU min) |
|---|---|---|---|
| linearity | 93 | 41.0 | 0.74 |
| drive_low | 3 | 21.1 | 7.47 |
| drive_high | 3 | 20.8 | 7.36 |
| stability | 3 | 9.9 | 3.35 (1.41 a process) |
| powerup | 3 | 9.8 | 6.35 |
| model | 3 | 5.8 | 2.15 |
| startup | 3 | 4.5 | 1.52 |
| settling | 3 | 2.4 | 0.84 |
| planted faults (function and logic reruns) | 3 | 2.2 | 2.24 |
| array (unit array configuration) | 90 | 1.2 | 0.02 |
| stack | 3 | 1.2 | 0.59 |
| function | 3 | 0.9 | 0.35 |
| flow | 1 | 0.6 | 0.58 |
| ripple, rf_isolation, supply_current, DRC, extraction | | 1.3 | 0.28 |
| all | 223 | 122.7 | |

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
| VG2, VG3 | output | VB + 10/24 and 21/24 of VPA - VB | upper gates, through 50 kOhm |

The stack current is I = 64 x 4 x R x code x IREF/40, with R = 1 or 4, so an LSB is 64 uA in the
low range and 256 uA in the high range. A keep-alive current into the range mirror input holds
its diodes near conduction at code 0, where the stack then carries 19 uA (low range) and 77 uA
(high range) at tt, about 0.3 LSB (extracted array, the linearity testbench in the CI run of
ebc62ba).

## PA choke

The IP supports a PA choke of 8 nH with a DC resistance from 0.2 Ohm (an off-chip wire-wound
part) to 8 Ohm (an on-chip spiral). The stack testbench models the choke as the inductor with its
DC resistance in series and its loss at 2.4 GHz as 1810 Ohm across it (Q = 15), and runs both ends
of the range at every corner. The worst FET's share then stays within 16.9 % of VPA/3 (row above).
FET3 at ff_hot reaches the 20 % limit near 10.9 Ohm, in one-off runs outside CI (note on the
choke's DC resistance). The RF testbenches run at 0.2 Ohm only, and an 8 Ohm spiral's larger RF
loss is not simulated.

## Use

The circuits are hand-written SPICE in `design/`, one block a file, joined in
`design/stack_bias.spice`. The unit array's layout is drawn by `layout/unit_array.tcl` in Magic.
The testbenches are plain ngspice decks in `benches/`, with the three-FET stack in
`benches/pa_stack.spice` (written by `scripts/write_pa_stack.py`), the shared supplies,
reference and code drivers in `benches/rig.spice`, and the code staircase of the linearity,
stability and model testbenches in `benches/staircase.spice`. The decoder is `rtl/thermo_decoder.sv`,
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
| `make crossings` | runs each block's shortest testbench and the function, stack, settling, power-up and stability testbenches at the crossings, fast devices in the cold and slow devices in the heat among them, and writes `doc/crossings.md` (outside CI) |
| `make stability-density` | runs both loops at every code and corner at 6 and 40 points a decade (outside CI) |
| `make inl-cause CORNER=ss_cold SAMPLE=14` | prints one mismatch sample's stack current against 64 times the replica current, code by code (outside CI) |
| `make logic` | runs the decoder's self-checking testbench and power-up test in Icarus around the model |
| `make flow` | takes the decoder through the stock OpenROAD flow and prints its violations and slack |
| `make model` | remakes `model/stack_bias_params.svh` from the model's block runs at tt |
| `make dwell` | runs the linearity staircase with four times the dwell on the 30 samples of each corner and prints how the rows move (outside CI) |
| `make drive-record` | runs both ranges at 0 and +3 dBm at every corner, read over CI's window and 1 us later, and writes `doc/drive_record.md` (outside CI; `DRIVE_JOBS=3` runs the corners side by side) |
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
- `doc/drive_record.md`: the gate bias shift at 0 and +3 dBm, both ranges, every corner, in CI's window and 1 us later.
- `doc/notes/`: each design failure met so far, with its cause and fix, and the dwell and drive-step measurements.
