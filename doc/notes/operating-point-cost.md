# Operating points in the whole circuit

Every operating point of the whole circuit needs dynamic gmin stepping, about 1,000 to 2,000
Newton iterations and 6 s (ngspice runs of the stack testbench's deck at tt, schematic), and so does every point of a DC sweep, even one that changes nothing.
The smallest case that shows it is one nfet_01v8 with a cascode above it and 2 MOhm to VPA; it
fails direct Newton for any tolerance or iteration limit tried, with either solver, with the
project's models or the kit's own library file, while a transient through the same circuit
converges in a few iterations a step.

A linearity testbench of 128 operating points was therefore too slow for CI. It is a code
staircase in transient instead: 8 us for codes 0 to 3, 3 us to code 7 and 1.5 us a code after
that, with the stack current averaged over the last 0.2 us of each code. Each code's window is
found from the code waveform itself. The stability testbench keeps one operating point a code and
uses the KLU solver, which roughly halves its run time.

In the CI run of commit de4f6a8 one operating point of the stability testbench (ss_cold, high
range, code 44) converged only through ngspice's transient fallback. Its margins (86.0 and 74.8
degrees) lie within 0.1 degree of codes 43 and 45.

The first whole sign-off run lost the stability testbench at ff_hot: ngspice kept every plot of
128 operating points and 512 AC sweeps, grew past 8 GB and was killed. Each code's plots are now
destroyed once its loop gains are written, and the run takes about 7 minutes a corner.
