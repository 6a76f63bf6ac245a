# Operating points in the whole circuit

Every operating point of the whole circuit is found by ngspice's dynamic gmin stepping, about
1,000 to 1,200 Newton iterations a point, and none converges by direct Newton from ngspice's own
starting point. The stability testbench needs 512 operating points a corner, because each of the
four AC analyses of a code solves its own, and it now starts each of them from nodesets so that
Newton converges directly (see the last section). The linearity testbench solves one a range and
then runs in transient, where Newton converges in about three iterations a time step.

## Cost of each testbench

CPU seconds of one ngspice run on one thread, schematic, commit 75af58e, each stacked FET one kit
device with m=64. Every bench but the stability one was run as
`signoff sim signoff/stack_bias.toml BENCH --corner C --samples 0 -j 1` and timed with
`/usr/bin/time`. The stability runs are from
`signoff sim signoff/stack_bias.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 2`,
timed from each run's deck to its log.

| Testbench | tt | ss_cold | ff_hot |
|---|---|---|---|
| stability | 153 | 186 | 144 |
| linearity, one run | 16.7 | 16.1 | 17.2 |
| startup | 15.2 | 14.6 | 18.8 |
| powerup | 12.6 | 11.3 | 11.6 |
| settling | 7.3 | 7.4 | 8.8 |
| function | 4.7 | 5.1 | 6.7 |
| supply_current | 3.6 | 3.3 | 3.3 |
| stack | 3.2 | 3.2 | 3.1 |
| ripple | 2.5 | 2.8 | 3.0 |
| rf_isolation | 2.0 | 2.1 | 1.7 |

The 30 mismatch samples of the linearity testbench took 16 s each at tt (502 CPU seconds for the
nominal run and 30 samples, `--samples 30 -j 2`). Before the stability testbench dropped its own
`op` command, which no analysis used, it took 181, 193 and 155 s. With 64 separate instances a
stacked FET, the CI run of fa4f8d5 took 4.5 to 6.5 CPU minutes a linearity run and did not finish
the stability testbench at ss_cold within signoff's 30 minutes. On this machine the same stack took
28 s a linearity run at tt and 373 s for the stability testbench at ss_cold. We did not find what
made the CI run so much slower.

Nothing else makes the linearity testbench slow. At ss_cold its high-range staircase took 9,823
accepted and 2,579 rejected time steps, about three Newton iterations each, after one operating
point. The KLU solver cut that run from 14.0 to 12.5 s, and we left the deck on the sparse solver
so that its figures stay exactly as they were.

A whole run is then about 37 CPU minutes, of which the 93 linearity runs take 25. With one ngspice
a core we expect about 5 minutes of wall time on 8 cores, where the three stability runs start
first and set the pace, and about 20 minutes on 2. The extracted unit array is not in these runs
yet.

## Why direct Newton fails

We cut the circuit apart in scratch decks outside the repository, built from the decks that
signoff writes (`run.sp` of a `signoff sim` run, control section replaced) and run with signoff's
`.spiceinit`. Every case below is at tt, schematic, commit 75af58e, unless stated.

- The earlier smallest case, one nfet_01v8 under a cascode with 2 MOhm to VPA, converges by direct
  Newton in 4 to 41 iterations for gate voltages from 0.2 to 0.65 V. It is not the cause.
- Started from the solution itself (every node given as a nodeset), direct Newton converges in 17
  to 19 iterations. From ngspice's own start it never converges, with up to 3,000 iterations,
  reltol 1e-2, vntol 1e-4, abstol 1e-10, gmin 1e-9 or node damping. The trouble is the path from
  the start, not a badly conditioned solution.
- Block by block with ideal drivers and loads, the unit array (with ideal voltages on AB and AR),
  the bias block, and the ladder, filter, guard and stack together converge directly. The range
  mirror, the buffer and the replica each fail on their own. The buffer fails with its start-up
  clamp removed as well. The replica converges in 18 iterations once its floor gate P is held
  (see below), and the rest of the circuit still fails with the buffer and the range mirror
  replaced by ideal ones, because of the array's outputs.
- The smallest failing case is one array output as it feeds the bias block: a pfet_01v8_lvt unit
  source (w=3 l=12, m=32) and its cascode (w=1 l=0.5, m=32), both gates on ideal sources, into a
  resistor to VSS. With 69 kOhm the node between the two devices jumps between +63.5 V and
  -13.2 V from the first iterations on. With 30 kOhm or 200 kOhm it converges in 6 to 15
  iterations. Cascodes from 0.84 to 3 um wide and 0.35 to 1 um long fail alike between about
  50 and 100 kOhm, and so does the array with resistors on AB and AR.

A cascoded current source in saturation sits in every block of this design, so direct Newton of
the whole circuit is not a property that the circuit can be sized for. Gmin stepping is the normal
path here, and what the circuit must give is a solution that gmin stepping reaches.

We looked for the faults that would make that path fail, and found one:

- Driving-point impedance of every node at the solution (0.01 Hz, code 20, low range) shows a
  single node without a DC path: the floor mirror gate P in the replica, at 18 GOhm. The next
  highest is the keep-alive source node, at 0.66 MOhm. No other node hangs on a MIM capacitor
  alone, on reverse-biased junctions or on off devices.
- There is no second solution. Gmin stepping and a start from nodesets reach the same voltage at
  every node to 2 nV, except at P, where they differed by 0.9 mV.
- Source stepping of the whole circuit fails (tt and ss_cold, code 20, high range). Every block
  passes it alone, and the whole circuit passes it once the range mirror is replaced by an ideal
  current into X, so its path has a turning point at some reduced supply that involves the range
  mirror. At full supply no second state was found. It matters only as one of ngspice's fallbacks.
- ngspice's last fallback, a short transient, is not a settled operating point. Run for 10 us at
  ss_cold, code 20, high range, it left the stack current at 5.075 mA against 5.164 mA from gmin
  stepping.

## The floating floor gate

While the floor is off, nothing flows in the diode at P, so P was set only by leakage and the
twenty PMOS copies leaked into X. A pfet_g5v0d10v5 of w=0.5 l=20 on IFL (XMPH in the replica)
now sources 34 nA into P. That holds P at VPA while the floor is off and shifts the floor's
turn-on by 7% of IFL. Floor current into X at code 0, low range (schematic, scratch decks of the stability
testbench):

| Corner | Before | After |
|---|---|---|
| tt | 58 pA | 0.003 pA |
| ss_cold | 34 pA | below 0.001 pA |
| ff_hot | 651 pA | 1.5 pA |

Start-up takes 6.70 us at tt (6.68 us before), 8.86 us at ss_cold and 4.95 us at ff_hot (startup
testbench, commit 75af58e). The hold does not make direct Newton converge, since the
cascoded sources still fail it, but it removes the one node whose voltage depended on the path.

## DC sweeps

Every point of a DC sweep runs gmin stepping, even when nothing changes: `dc vcode 19.8 20.2 0.1`
at tt ran it at all five points (5,350 iterations), and an iteration limit of 1,000 a point did not
help. Started from nodesets of the solution, the same sweep converges directly at all five points
in 80 iterations in total. The two starting solutions agree to 2 nV at every node, so the
difference is not in the circuit's solution. We keep one operating point per analysis and did not
pursue it further.

## The stack as 64 instances

The stack of 64 separate instances a FET is the same circuit in exact arithmetic, but adds 567
internal body nodes and changes the rounding. With it, the stability testbench at ss_cold (this
branch, in a scratch copy) saw dynamic gmin stepping fail 88 times, and at high range code 32
true gmin and source stepping failed too, so all four operating points of that code came from the
transient fallback. Its margins were still those of the one-device stack to 0.001 degree. With one
kit device of m=64, all 1,536 operating points of the stability testbench at the three corners
converged on dynamic gmin stepping. This is a property of the path and no design margin, so the
stability post-processing prints `fallback_points` and names the codes that fell back.

## Earlier history

A linearity testbench of 128 operating points was too slow for CI, so it is a code staircase in
transient: 8 us for codes 0 to 3, 3 us to code 7 and 1.5 us a code after that, with the stack
current averaged over the last 0.2 us of each code. Each code's window is found from the code
waveform itself. The stability testbench uses the KLU solver, which roughly halves its run time.

The first whole sign-off run lost the stability testbench at ff_hot: ngspice kept every plot of
128 codes and 512 AC sweeps, grew past 8 GB and was killed. Each code's plots are now destroyed
once its loop gains are written.

## The drawn array at ss_cold

With the extracted unit array in the circuit, one Newton iteration costs about 0.55 ms in place
of 0.22 ms, and at ss_cold dynamic gmin stepping fails and true gmin stepping takes over, about
2,700 iterations a point. In the CI run of commit 88daed5 the stability testbench took 790 s at
ss_cold (307 s at tt, 261 s at ff_hot), over the 10 minutes that one ngspice run may take.
One-off runs of four operating points (ss_cold, high range, code 40, scratch copies of that
run's deck) showed the failure gone once the range mirror's VDDA devices ran from 1.8 V. There
the cascode-bias diode xpmd needs 1.39 V of VSG at 1 uA, which leaves xarm 0.23 V and puts it in
triode. With xpmd, xpmo and the keep-alive device as pfet_01v8_lvt one operating point converged
in 1,676 iterations, but the whole stability run at ss_cold still failed dynamic gmin stepping at
444 of 512 points, took 12 points from the transient fallback, and left the replica loop at code 0
with 4 degrees of margin, because the keep-alive current fell by a factor of four. It was not
kept. `option noopiter` and other gmin step counts saved under 5%.

The stability testbench is therefore a command (`benches/stability.sh`) that runs the two ranges
as two ngspice processes side by side, one thread each, in their own folders. At ss_cold each
took about 6.5 minutes (`signoff sim signoff/stack_bias.toml stability --corner ss_cold -j 2`,
commit 0494784), with the same margins as the single run to five digits.

## Nodesets from a staircase

Newton converges directly only from very near the solution. From nodesets of every circuit node
at code 32 it converged at code 32 itself, but code 31, 33 and 36 each fell back to true gmin
stepping. A transient staircase gets close enough: from the state 1.5 us after a step from code
32 to 33, code 33 converged directly (ss_cold, high range, scratch copies of the testbench's
deck). ngspice reads nodesets only when it loads a circuit, and no control command changes them,
but a nodeset's value can be a parameter that `alterparam` changes before a `reset`.

The stability testbench therefore runs in two steps for each range. One ngspice run goes through the
linearity testbench's staircase in transient and writes the state at the end of each code, and
`benches/nodeset.py` turns it into each node's state at every code. A second ngspice run then takes
the codes in turn: it sets each node's nodeset parameter to the code's state, resets the circuit
(about 0.5 s) and runs the code's four AC analyses (about 0.13 s each). Until commit 8da8602 each
code ran in an ngspice process of its own, which spent about 1.4 s loading the circuit, and the
margins of both ways agree to 2e-7 degree (CI cost, Stability testbench). The nodesets leave out the
nodes that only ideal sources and inductors touch (vcode, vrange, vpa_stack), on which KLU cannot
place them, and the internal nodes of the kit's devices, which a deck cannot name. A nodeset changes
only where Newton starts, and a point that does not converge from it still goes through gmin
stepping, which the logs show.

At ss_cold, every code's margins of both loops equal those of the previous testbench to within
0.0006 degree, and no point needed gmin stepping or the transient fallback. Runs of
`signoff sim signoff/stack_bias.toml stability --corner ss_cold` (schematic blocks and the
extracted array) on a busy machine, eight ngspice processes on eight cores:

| Testbench | CPU time | Wall time |
|---|---|---|
| stability, 512 operating points by gmin stepping (commit 0f59797) | 27.8 min | 14.1 min |
| stability, staircase and nodesets (commit 176ebd6) | 5.0 min | 2.5 min |

The same load made the old testbench 1.9 times slower than the 7.3 min a range of the CI run.

The linearity testbench now uses KLU. With `--samples 3 -j 1` at ss_cold it took 2.68 CPU
minutes for the nominal run and three samples against 3.65 with the sparse solver, on the same
busy machine, and every figure of every run agreed to six digits. A looser time-step control
(trtol of 20 in place of 7) saved another quarter of the time steps but moved the nominal DNL and
INL by 0.009 LSB, so it was not kept.

