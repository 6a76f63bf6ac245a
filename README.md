# Stack bias DAC

A 6-bit bias DAC in SKY130 that sets the quiescent current of a three-FET stacked 2.4 GHz power
amplifier, 0 to 4 mA or 0 to 16 mA, untrimmed, over corners and mismatch, while digital logic
rattles its 1.8 V analog supply. A cascoded PMOS current-steering DAC makes a reference current,
a range mirror scales it by 4 or 16 onto the PA supply, and a replica of the stack's input finger
turns it into a gate voltage that a two-stage buffer copies through an RC low-pass onto the input
gate. A resistor ladder on the PA supply sets the two upper gates, and a guard holds the gates
low until the reference current is alive.

```
 IREF ─► unit_array ─► steer_switch x10 ─► range_mirror ─X─► replica ─G─► buffer ─VB─► gate_filter ─VF─► Riso ─► VG1
 CODE[5:3] ─► thermo_decoder ─┘   CODE[2:0] ─┘   RANGE ─┘       │  ▲ floor, level shift    │
                                     bias_mirrors ─► every bias  └─ MC gate on T2 ◄─ gate_ladder (foot on VB) ─► VG2, VG3
                                     gate_guard: holds VB, VF and G low until IREF is alive
 VDDA: unit_array, steer_switch, thermo_decoder, range_mirror input side, bias master
 VPA:  range_mirror output side, bias sinks, replica, buffer, gate_filter, gate_ladder, gate_guard
```

## Results

RESULTS_TABLE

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
low range and 256 uA in the high range. At code 0 about 35 nA keeps the range mirror alive and
the stack carries a fraction of an LSB.

## Use

The circuits are hand-written SPICE in `design/`, one block a file, joined in
`design/stack_bias.spice`. The testbenches are plain ngspice decks in `benches/`, with the
three-FET stack in `benches/pa_stack.spice` and the shared supplies, reference and code drivers in
`benches/rig.spice`. The decoder is `rtl/thermo_decoder.sv`, synthesised to sky130_fd_sc_hd cells
by Yosys during the build.

| Command | What it does |
|---|---|
| `make` | builds the decoder and runs the whole circuit in transient at typical, printing the stack current at codes 0, 1, 8, 31, 32 and 63 of both ranges |
| `make test` | runs the project's own tests, then `signoff run signoff/stack_bias.toml` whole, then prints `signoff/pending` |
| `make blocks BENCH=name CORNER=tt` | runs one block testbench of `benches/blocks/` |

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice, Yosys,
GNU make and Python 3, and the sky130A kit under `$PDK_ROOT`. `signoff run` ends with one line:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list in `signoff/pending`, which holds every row not met yet and every part not built
yet; CI prints it.

## Documents

- `doc/design_review.rst`: the review of the plan, its cases and the runs that cover them.
- `doc/notes/`: each design failure met so far, with its cause and fix.
