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

Every figure below is from the schematic (transistor netlists with estimated wire loads, no
layout extracted yet), made by `signoff run signoff/stack_bias.toml` in the CI run of commit
0207605 on a clean clone. Mismatch rows give the worst of 30 fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Stack current error at the tested codes (% of FS) | at most 8 | 2.54 | 0.61 | 5.50 | met |
| \|DNL\| low range, 30 samples (LSB) | at most 0.5 | 0.150 | 0.212 | 0.128 | met |
| \|DNL\| high range, 30 samples (LSB) | at most 0.5 | 0.154 | 0.205 | 0.135 | met |
| \|INL\| low range, 30 samples (LSB) | at most 0.5, stretch | 0.86 | 1.23 | 0.69 | missed, stretch |
| \|INL\| high range, 30 samples (LSB) | at most 0.5, stretch | 1.25 | 1.62 | 1.08 | missed, stretch |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.098 | 4.019 | 4.219 | met |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.32 | 16.05 | 16.73 | met |
| Full-scale sigma over mean, low range | at most 0.15 | 0.085 | 0.097 | 0.076 | met |
| Full-scale sigma over mean, high range | at most 0.10 | 0.055 | 0.060 | 0.051 | met |
| VDDA ripple rejection at VG1, 1 to 100 MHz, low range (dB) | at least 30 | 56.6 | 55.2 | 54.6 | met |
| VDDA ripple rejection at VG1, 1 to 100 MHz, high range (dB) | at least 30 | 53.3 | 53.2 | 50.9 | met |
| Worst stacked-FET VDS from VPA/3, 4 to 16 mA (%) | at most 20 | 7.5 | 13.8 | 7.2 | met |
| Buffer phase margin, every code, both ranges (deg) | at least 55 | 78.7 | 84.4 | 72.6 | met |
| Replica loop phase margin, every code, both ranges (deg) | at least 55 | 71.1 | 74.1 | 68.3 | met |
| Start-up after the later supply, both orders (us) | at most 10 | 6.68 | 8.83 | 4.94 | met |
| Settling after a full-scale code step, high range (us) | at most 5 | 2.42 | 2.87 | 1.98 | met |
| Bias current from both supplies, high range full scale (mA) | at most 0.7 | 0.447 | | | met |
| RF drive lost to the bias network at 2.4 GHz (dB) | at most 0.5 | 0.430 | 0.423 | 0.438 | met |
| Highest voltage across a 1.8 V device at power-up (V) | at most 1.98 | 1.801 | 1.621 | 1.98001 | missed at ff_hot, pending |
| Peak stack current at power-up (mA) | at most 20 | 16.33 | 16.07 | 16.74 | met |
| Least VDS - VDSAT of the replica cascode MC (mV) | at least 50 | 651 | 1068 | 260 | met |
| Least VDS - VDSAT of the PMOS output cascode (mV) | at least 50 | 758 | 309 | 1226 | met |
| Least VDS - VDSAT of the MSB unit and its cascode (mV) | at least 50 | 157 | 146 | 163 | met |
| Model against transistors, decoder bench and reset, decoder flow | see limits | | | | not built |

The rows without samples use nominal devices. The rows down to the bias current are the
specification's; the six after it are the project's own, from its design review. The INL rows
are stretch rows and gate nothing. In the one sample read code by code (ss_cold, sample 14) the
INL is a smooth bow of -1.2 LSB (low range) and -1.6 LSB (high range) at mid-scale, with DNL
under 0.19 LSB. A gate-voltage offset between the replica and the stack shifts the stack current
by a share that falls as the current grows, which would bend the transfer this way; no run has
yet confirmed that cause. The power-up row misses at ff_hot by 10 uV: there the 1.98 V analog
supply itself stands across a decoder gate whose input dips 10 uV below VSS at the end of the
2 us VDDA ramp with IREF open. It stays on the pending list with that reason. The parts of the
last row are on the pending list too, with the drawn unit array and the four planted faults. The
verdict of that run was `SIGNOFF OPEN`: everything that failed is on the pending list.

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
(high range) at tt, about 0.3 LSB (schematic, the linearity testbench in the CI run of 0207605).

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
| `make stability-density` | runs both loops at every code and corner at 6 and 40 points a decade, a one-off check outside CI |

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice, Yosys,
GNU make and Python 3, and the sky130A kit under `$PDK_ROOT`. `signoff run` ends with one line:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list in `signoff/pending`, which holds every row not met yet and every part not built
yet; CI prints it.

## Documents

- `doc/design_review.rst`: the review of the plan, its cases and the runs that cover them.
- `doc/notes/`: each design failure met so far, with its cause and fix.
