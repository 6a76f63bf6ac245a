# CI cost

CI runs the unit tests and then `signoff run` on the unit array's configuration and on the whole
DAC's. Its wall time is set by the CPU time of the testbenches that signoff queues, because every
run is one ngspice process on one thread and two or eight of them run side by side. We measured
each testbench's CPU time, found where it goes, and cut the staircase and the stability
testbench. The drive testbenches are unchanged and are now the largest single cost.

## How the figures were made

Every figure here is from the schematic blocks with the extracted unit array. The runs before the
change are of commit cd1ba15, run in an unchanged export of that commit
(`git archive cd1ba15`) with its own build, and the runs after are of commit 8da8602:

```
signoff sim signoff/stack_bias.toml linearity --corner C --samples 30 -j 4 --out build/signoff/lin_C_before
signoff sim signoff/stack_bias.toml linearity --corner C --samples 30 -j 4 --out build/signoff/lin_C_after
signoff sim signoff/stack_bias.toml drive_low drive_high --corner tt,ss_cold,ff_hot -j 4 --out build/signoff/drive_before
signoff sim signoff/stack_bias.toml stability --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/stability_before
signoff sim signoff/stack_bias.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/model_before
signoff sim signoff/stack_bias.toml powerup startup settling function stack ripple rf_isolation supply_current \
  --corner tt,ss_cold,ff_hot -j 4 --out build/signoff/small_before
```

with C each of tt, ss_cold and ff_hot, and the stability and model runs again with `_after`. While
they ran, `python3 scripts/bench_cost.py sample build/signoff FILE` read every process's CPU time
from /proc, and `bench_cost.py table` summed it per testbench. The machine ran other jobs on its
other four cores, and one deck's CPU time moved by up to 20 % with that load, so the staircase
comparisons below also give ngspice's own iteration counts (`rusage everything`), which do not
depend on the load.

## Cost per testbench

CPU minutes summed over the three corners and the samples, with the largest single run. The drive
and the shorter testbenches did not change and were not run again.

| Testbench | Runs | Before (CPU min) | After (CPU min) | Largest run before | Largest run after |
|---|---|---|---|---|---|
| linearity | 93 | 52.9 | 36.5 | 0.67 | 0.58 |
| drive_high | 3 | 17.2 | 17.2 | 5.85 | 5.85 |
| drive_low | 3 | 16.4 | 16.4 | 5.54 | 5.54 |
| stability | 3 | 13.6 | 8.2 | 4.61 | 2.81 |
| model | 3 | 5.0 | 4.2 | 1.93 | 1.59 |
| powerup | 3 | 4.8 | 4.8 | 1.71 | 1.71 |
| startup | 3 | 3.5 | 3.5 | 1.18 | 1.18 |
| settling | 3 | 1.9 | 1.9 | 0.66 | 0.66 |
| function, stack, supply_current, ripple, rf_isolation | 15 | 3.3 | 3.3 | 0.56 | 0.56 |
| all of the above | 129 | 118.6 | 96.0 | | |

The planted faults, the unit array's configuration, the flow, the logic, DRC and extraction were
not run here. README's table gives them 4.9 CPU minutes in the CI run of 8638b66, and nothing in
them changed.

The stability testbench's largest run is a command that runs two ngspice processes side by side,
so its wall time is about half its CPU time when two cores are free. Its longest process took
1.21 CPU minutes after the change, against 0.40 before, because one process now runs every code
of a range.

## Staircase

The linearity testbench, the stability testbench's staircase run and the model testbench's
staircases step the code through all 64 values of each range, with 1.5 us a code above code 7.
Each code's edge was a 1 ns ramp. At every corner of a ramp ngspice restarts the integration at
first order with a step of a tenth of the last one, so each edge cost tens of steps of a fraction
of a nanosecond. Half of the accepted time points of a range lay within 10 ns after an edge.

Single ranges, ss_cold sample 1, high range, scratch copies of signoff's deck of the linearity run
of cd1ba15 with only the code source and the stop time changed:

| Code edge | Largest step | Accepted steps | Rejected steps | Transient iterations |
|---|---|---|---|---|
| 1 ns | 100 ns | 3202 | 602 | 11575 |
| 50 ns | 100 ns | 1984 | 91 | 6173 |
| 100 ns | 100 ns | 1868 | 67 | 6082 |
| 200 ns | 100 ns | 1782 | 61 | 6038 |
| 400 ns | 100 ns | 1745 | 38 | 5782 |
| 50 ns | 200 ns | 1432 | 92 | 5105 |

Edges longer than 50 ns save little more. The code source drives the rig's bits through
`floor(code + 0.5)`, so the bits change in the middle of the ramp, and the post-processing finds
each code's window where the code waveform rounds to the next value, which is the same point.
Each code is therefore still read 1.5 us after its own bits changed, whatever the ramp. Only the
last code lost half an edge, because the run stopped at 128 us; the staircase now runs 25 ns
longer. A code source without breakpoints (a B source of time) took fewer steps but more Newton
iterations a step and moved single codes by up to 0.04 LSB, because the bits then change at an
uncontrolled point inside a step, so it was not used.

The staircase is now `benches/staircase.spice`, with 50 ns edges, and the linearity testbench,
the stability testbench's staircase run, the model testbench's staircases and the INL cause
record (`benches/records/inl_cause.sp`, which reads 25 ns later to stay on the linearity
testbench's points) include it. The dwell record (`benches/records/dwell.sp`) has its own
staircase with four times the holds and still has 1 ns edges. The nominal ss_cold linearity run
took 16,719 Newton iterations in place of 27,080 for both ranges, including the two operating
points of 2,365 iterations each, which did not change.

### Numerical spread of the staircase

The staircase's figures carry a numerical spread of their own. The linearity testbench of cd1ba15
with its largest step at 95 ns in place of 100 ns (`tran 100n 128u 0 95n`, ss_cold, nominal and
samples 1 to 3) moved them as much as the 50 ns edges did, while a 200 ns largest step moved
them further and in one direction:

| Change at ss_cold, nominal and samples 1 to 3 | DNL, either range (LSB) | INL, either range (LSB) | Full scale | One code's current (LSB) |
|---|---|---|---|---|
| cd1ba15, largest step 95 ns | -0.004 to +0.008 | -0.006 to +0.008 | -0.010 to +0.005 % | 0.010 |
| 50 ns edges (8da8602) | -0.003 to +0.006 | -0.006 to +0.006 | -0.008 to 0 % | 0.012 |
| 50 ns edges and a 200 ns largest step | -0.014 to +0.005 | -0.013 to +0.004 | +0.010 to +0.016 % | 0.018 |

The 200 ns step was not kept.

### Linearity figures before and after

All 30 samples and the nominal run at each corner, runs listed above. The rows judge the worst
sample for DNL and INL, the nominal run for full scale and the margins, and the spread of the
samples for the sigma rows:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| \|DNL\| low range (LSB) | 0.1550 to 0.1579 | 0.2052 to 0.2091 | 0.1243 to 0.1265 |
| \|DNL\| high range (LSB) | 0.1494 to 0.1515 | 0.2003 to 0.2016 | 0.1241 to 0.1262 |
| \|INL\| low range (LSB) | 0.7656 to 0.7617 | 1.0495 to 1.0440 | 0.5762 to 0.5764 |
| \|INL\| high range (LSB) | 1.0613 to 1.0564 | 1.2796 to 1.2749 | 0.8382 to 0.8376 |
| Full scale low range (mA) | 4.1213 to 4.1211 | 4.0798 to 4.0798 | 4.2359 to 4.2359 |
| Full scale high range (mA) | 16.4784 to 16.4775 | 16.2876 to 16.2875 | 16.8605 to 16.8606 |
| Full-scale sigma over mean, low range | 0.06929 to 0.06930 | 0.07924 to 0.07923 | 0.06181 to 0.06182 |
| Full-scale sigma over mean, high range | 0.04531 to 0.04531 | 0.04954 to 0.04953 | 0.04228 to 0.04228 |
| MC margin (mV) | 651.1 to 651.1 | 582.9 to 582.9 | 261.1 to 261.1 |
| PMOS output cascode margin (mV) | 743.9 to 743.9 | 296.3 to 296.3 | 1210.0 to 1210.0 |
| Array margin (mV) | 157.4 to 157.4 | 146.4 to 146.4 | 163.4 to 163.4 |

The judged DNL rose by up to 0.004 LSB, the judged INL, a stretch row, fell by up to 0.0055 LSB,
and full scale, its sigma and the margins moved by at most 0.006 % of their values. These lie
inside the spread that the 95 ns step gave the unchanged testbench, so we take the rows as
unchanged within 0.006 LSB and 0.01 % of full scale. Over all 93 runs, one run's own DNL moved by
-0.012 to +0.013 LSB, its INL by -0.006 to +0.008 LSB, its full scale by -0.010 to +0.005 % and
one code's current by at most 0.013 LSB, close to the 0.010 LSB by which the 95 ns step moved a
single code.

## Stability testbench

Each of a range's 64 codes ran in an ngspice process of its own, so that it could load that
code's nodesets. In a scratch copy of the code 32 deck (ss_cold, high range, `rusage
everything`), ngspice's timers gave 1.45 s to loading the circuit and 0.78 s to the four AC
analyses with their operating points. Eight codes in one deck, as eight copies of the circuit,
took 20 s to load, so that was no way out.

The nodesets are now parameters. `benches/nodeset.py` writes each node's nodeset as
`.nodeset v(node)={nodeset_N}`, every node's state at each code as a control vector, and the
lines that set each parameter to the state of code `const.code`. One ngspice process a range
then takes the codes in turn, sets the parameters, resets the circuit (about 0.5 s) and runs the four
analyses. Every operating point still converged directly, with no gmin stepping in any log, and
every code's margin of both loops equals that of cd1ba15 to 2e-7 degree at all three corners
(same runs as the table above). The buffer and replica margins are 78.62 and 69.95 degrees at
tt, 84.36 and 73.00 at ss_cold and 72.52 and 67.50 at ff_hot, before and after.

| Range of the stability testbench, ss_cold | Before (CPU s) | After (CPU s) |
|---|---|---|
| staircase run | 17 to 19 | 11 to 13 |
| 64 codes | 117 | 72 |

ngspice cuts a control line at about a thousand characters, so each state value has a line of its
own. A first try with one `compose` line a node lost the last codes' values, and those codes fell
back to gmin stepping and took six times as long.

## Model testbench

Its two staircases took 14.5 to 19.4 CPU seconds each in place of 23 to 25. The block runs, about
60 s a corner of repeated operating points by gmin stepping, did not change, and the parameter
files were equal. The model row moved inside the staircase's spread:

| Worst code error of the model (% of FS) | tt | ss_cold | ff_hot |
|---|---|---|---|
| cd1ba15 | 0.1249 | 0.1900 | 0.1167 |
| 8da8602 | 0.1214 | 0.1978 | 0.1156 |

## Drive testbenches

Each drive run is 0.8 us at a 10 ps step. A scratch copy of the high-range deck at ss_cold
(cd1ba15), stopped at 0.1 us, gave its profile:

- Every step is the largest step of 10 ps: 10,008 accepted steps and none rejected in 0.1 us,
  so a run takes 80,000.
- 3.18 Newton iterations a step, so most steps take three.
- Of the analysis time, loading the devices took 70 %, factoring 16 %, solving 4 % and the
  truncation error 3 %. The operating point, by gmin stepping, and the 10 ns idle window are
  each about 1 % of a run.
- The rig's code drivers (seven B sources and kit buffers at a static code) replaced by DC sources
  saved nothing measurable (40.5 against 39.5 s).
- The drawn array's 112 dummy devices, with all four terminals on VDDA, took 6 % of the run and
  560 of its 3,436 equations (37.1 against 39.5 s with them removed). The RF does not reach the
  DAC side (the array, the decoder and the switches, about 60 % of the MOSFETs), but it is the IP
  and no ideal source may stand in for it.
- `option bypass=1` made the operating point fall back to true gmin stepping and the transient
  ran over 15 minutes for 0.1 us. It was stopped.

The length is set by the filter's settling, which the drive record shows is not complete in CI's
window, and the step by the integration error. We found no waste in the drive testbench that can go without
moving its figure, so it is unchanged.

## Scheduling

signoff queues a configuration's runs in the order of its rows, the specification's rows from the
locked limits file first and the project's after them, and the order of the `[[bench]]` entries
plays no part. The drive rows are project rows, so their six runs start near the end of the
queue, after the linearity, stability and model runs. On two cores the tail is short, because the
power-up runs of under two minutes come last. On eight cores the drive runs set the end of the
run: a queue with the drive rows first came out only 0.3 minutes shorter in the estimate below.

## Estimate of CI's wall time

A list schedule of the measured runs in signoff's order, plus 3.5 minutes for the unit tests, the
unit array's configuration and the faults, gives 63 minutes on two cores and 20.5 on eight for
cd1ba15. With 20 % added to every run on two cores, as README's two-core CI run took 148 CPU
minutes against these 119, it gives 75 minutes, close to README's 75.5 and 20.5 minutes.
For 8da8602 the same estimate gives 61 minutes on two cores and 17 to 19.5 minutes on eight.
Both miss the aims of 35 and 12 minutes. The drive testbenches alone are 34 CPU minutes, and
each run of 5.5 to 5.9 CPU minutes on this machine took up to 6.75 in README's two-core CI run,
over the 6 minutes that one run may take there.
