# Thermometer decoder

The decoder turns the three upper code bits into the seven thermometer lines of the unary groups.
It is `rtl/thermo_decoder.sv`, combinational and without a clock or reset, and it lies in the
VDDA domain. The whole circuit simulates the Yosys netlist of the same RTL in sky130_fd_sc_hd
cells (`make decoder`), and the real-number model instantiates the RTL itself as `u_decoder`.

| Port | Direction | Width | Function |
|---|---|---|---|
| code | input | 3 | CODE[5:3] |
| therm | output | 7 | therm[k] is 1 exactly when code > k |

## Testbenches

Both testbenches run in Icarus Verilog 13 (`iverilog -g2012`) around the model, `model/stack_bias.sv`,
with its parameters from `model/stack_bias_params.svh`. `benches/logic/run.sh` compiles and runs
them and passes on their figures. The signoff bench `logic` runs this script once, since no
process corner applies to the RTL, and `make logic` runs it by hand.

- `logic_bench` steps through every code of the low range upward and every code of the high range
  downward, then four codes with IREF at 0.8 and 1.2 of nominal. After 40 time constants at each
  step it compares each thermometer line with its definition and ISTACK with the model's static
  equation, computed from the same parameter file, within 1 ppm. The figure `failures` counts the
  mismatched outputs (132 checks of eight outputs).
- `logic_reset` ramps VPA, then VDDA with IREF, from zero while the code and range pins are
  unknown, drives the pins and steps through ten codes. It then powers down and repeats with
  VDDA first. Every 1 ns after the pins are driven it samples the seven thermometer lines and
  the real outputs VG1, VG2, VG3 and ISTACK. The figure `unknown_outputs` counts the outputs that
  were ever X or Z, or NaN or infinite for a real output.

A compile error, a run that stops before its figure, or a figure printed more or less than once
fails the bench.

## Physical flow

`flow/run.sh` takes the RTL through the stock OpenROAD flow of `$FLOW_HOME` on sky130hd, with
`flow/config.mk` and `flow/constraint.sdc`, in `build/flow` (or the signoff run folder). It uses
at most two cores and OR_SEED 1, and runs the flow's own KLayout DRC after the final stage. The
flow repairs at two Liberty corners at once:

| Corner | Liberty file | Matches |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_cold, 1.62 V at -40 C |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | ff_hot, 1.98 V at 85 C |

The code pins are static, so the SDC times them against a virtual clock of 10 ns, with 2 ns of
input and output delay (0 ns for hold), an inv_2 driving each input and 10 fF on each output. A
derate of 0.95 early and 1.05 late is set in the SDC and again before the slack is read.

After the flow, OpenSTA reads the routed netlist and its SPEF at each corner alone and prints the
worst setup and hold slack. `flow/report.py` sums the violations from the detailed router's DRC
report, the KLayout DRC count and the antenna checker's report, and fails if one is missing or
holds a line it cannot read.

| Figure | Limit | Result |
|---|---|---|
| Routing, DRC and antenna violations | 0 | 0 |
| Worst slack at the slow corner (ns) | at least 0 | 0.985 |
| Worst slack at the fast corner (ns) | at least 0 | 0.364 |

The results are those of the routed layout, from the flow testbench of the CI run of commit
4ccb1ca (`bash .ci/run`, clean clone). Both worst slacks are hold slacks, since a path of two or
three cells is far inside the 6 ns setup budget (3.913 ns of setup slack at the slow corner in
the same run). The flow testbench took 46 s of wall time in that run, with two cores of its own.
