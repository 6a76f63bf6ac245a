# Deep n-well of the replica

MC (nfet_01v8, body on D) and the level-shift follower XMLS (nfet_g5v0d10v5, body on SF) each sit
in an isolated p-well. Both p-wells share one deep n-well, whose tie DNW is filtered from VPA
inside the replica by 100 kOhm of res_high_po and 1 pF of MIM (corner near 1.6 MHz). The tie
carries only junction leakage, so the resistor drops well under 1 mV.

We did not tie the deep n-well to VPA directly. Under a 2.4 GHz drive VPA carries over 1 V peak to
peak at ss_cold, and the p-well junctions (10 to 26 fF) would couple it into D and SF, where MC,
MR and the follower could rectify it into a shift of G. That is the path that the drive repair
took off G by filtering the buffer's supply. VDDA was not chosen either, because it carries the
logic's ripple into the rows that judge VDDA rejection. The filtered tie keeps the 2.4 GHz ripple
on DNW more than 1,000 times below VPA's.

## Layout estimate

The areas come from the devices and the kit's well rules: n+ diffusion at least 0.34 um from an
n-well, a p+ tap ring of 0.29 um at 0.27 um from diffusion (0.37 um for the 5 V device), n-well
overlapping the deep n-well by 1.03 um inside and 0.4 um outside its edge, and the deep n-well
4.5 um from any other n-well (magic's sky130A tech file and KLayout's sky130A_mr.drc).

| Region | Size (um) | Area (um2) | Edge (um) |
|---|---|---|---|
| MC p-well (w=8, nf=2, l=0.15, tap ring, gate contact) | 3.0 x 6.5 | 19.5 | 19 |
| Follower p-well (w=10, l=1, tap ring, gate contact) | 3.6 x 13 | 46.8 | 33.2 |
| Deep n-well with its n-well ring, both p-wells side by side, 1.27 um of n-well between them | 10.8 x 15.9 | 172 | 53.4 |

The table is the estimate of the first replica. Since the replica's drain moved to FET2's drain
(note on the replica's drain), the cascode XMT sits in a third p-well of 19.6 x 13 um (255 um2,
65.2 um of edge) on MCD, and the deep n-well's outline grew to 31.7 x 15.9 um (504 um2, 95.2 um).
`replica_wells` carries those figures and a fourth junction on MCD, so the layout must bring MCD
out as well.

The layout must bring out D, SF and DNW as ports of the replica. Magic extracts no diode from a
plain isolated p-well, so the three junctions sit in the subcircuit `replica_wells` beside the
estimated wire loads in `design/stack_bias.spice`, and the drawn replica's LVS stays clean. Every
testbench that instantiates the replica alone adds `replica_wells` on the same nets.

## Junction model

The junctions use the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` (p-well to deep
n-well) and `..._diode_ps2dn` (substrate to deep n-well). The p-well bottoms are entered as
sidewall with a token area, because the kit's series resistance broke the replica's operating
point at full area (note "Well diodes drew a microamp from the replica's drain").

Units were checked in `benches/blocks/dnw_junction.sp` (`make blocks BENCH=dnw_junction`,
schematic, commit af9eaa7) with a 1 V AC drive at 1 MHz and zero bias. Area is in
um2 and edge in um, despite the kit's scale option. At tt the hand values from the kit's cj of
0.389 fF/um2 times its tt factor of 0.982, and from cjsw of 0.374 fF/um (pw2dn) and 0.0785 fF/um2
and 0.817 fF/um (ps2dn), agree with the simulation:

| Diode at zero bias, tt | Hand value | Simulated |
|---|---|---|
| pw2dn, 100 um2 | 38.2 fF | 38.24 fF |
| pw2dn, 100 um | 37.4 fF | 37.43 fF |
| ps2dn, 100 um2 | 7.74 fF | 7.74 fF |
| ps2dn, 100 um | 81.7 fF | 81.66 fF |

The same testbench holds D at VPA/3, SF at 1.3 V and DNW at VPA and reads each node's junction
capacitance and the DC current:

| Corner | D (fF) | SF (fF) | DNW (fF) | D leakage (pA) | SF leakage (pA) | DNW leakage (pA) |
|---|---|---|---|---|---|---|
| tt | 10.0 | 21.3 | 65.8 | 2.0 | 1.8 | 7.5 |
| ss_cold | 12.1 | 26.0 | 79.2 | 2.3 | 1.6 | 6.7 |
| ff_hot | 7.8 | 16.5 | 51.7 | 3.0 | 3.4 | 66.6 |

The p-well leakage at every corner is close to ngspice's gmin of 1e-12 S across 2 V, so the
junctions themselves leak less. At ff_hot the 3 pA into D is 0.3 ppm of the replica's current at
low-range code 1 (about 1 uA), and the 67 pA through the 100 kOhm tie drops 7 uV.

## Effect on the rows

Schematic runs with the junctions in, commit af9eaa7:

| Testbench | Corner | Before | With the deep n-well |
|---|---|---|---|
| stability, buffer margin, every code (deg) | ss_cold | 84.4 | 84.4 |
| stability, replica loop margin, every code (deg) | ss_cold | 73.9 | 73.2 |
| replica_loop, replica current at low-range code 1 (uA) | tt | 1.000 | 1.000 |
| replica_loop, MC margin at high-range full scale (mV) | tt | 1084 | 1084 |

The drive rows now read a different figure (note "Gate bias under +3 dBm: the shift was the
integrator's"), so they have no before column. With the junctions in, `signoff sim
signoff/stack_bias.toml drive_low` and `drive_high` at ss_cold read VB's average shift as -0.66 mV
(low range) and -1.48 mV (high range) under +3 dBm, against 5 mV.

The stability figures come from `signoff sim signoff/stack_bias.toml stability --corner ss_cold`
and the "before" column from the CI run of 4ccb1ca. No operating point of the stability run fell
back to a transient. The run took 25.8 CPU-minutes (two processes of about 12.9 minutes) on a
machine shared with six other ngspice runs, against about 6.5 minutes a process on an idle machine
before. Another worktree's stability run without the junctions, running at the same time, gained
CPU time at the same rate, so we read the growth as load rather than a cost of the junctions. The stability testbench was not run
at tt or ff_hot with the junctions in.
