# Well diodes drew a microamp from the replica's drain

The first junction model of the replica's deep n-well put the kit's
`sky130_fd_pr__model__parasitic__diode_pw2dn` on D and on SF with the wells' own areas (19.5 and
46.8 um2). In the replica block testbench at tt the replica then carried 1.31 uA at low-range code 1
in place of 1.00 uA, and 0.41 uA at code 0 in place of 0.086 uA (schematic,
`make blocks BENCH=replica_loop`). The diode itself reported 2 pA of reverse current.

## Cause

The kit's diode carries a series resistance of 9e-10 Ohm, which ngspice divides by the area. At
19.5 um2 that puts about 2e10 S between the anode and its internal node, and the matrix loses the
node's other conductances to rounding. One diode alone, anode held at a source through 500 Ohm and
cathode at 3.3 V, drew a current proportional to the anode voltage: 1.29 uA at 1.17 V with the
sparse solver and 2.07 uA with KLU, against 2.3 pA with the series resistance set to zero in a
scratch model. A resistor between D and the diode did not help, because the error current still
flowed through it. The substrate diode is not affected, since its anode is VSS at 0 V.

## Fix

Each p-well's bottom is entered as sidewall, with a token area of 1e-6 um2. The kit's bottom
capacitance per um2 is 1.04 times its sidewall capacitance per um, so a well of area A and edge P
becomes an edge of P + 1.04 A. The error current fell to 0.04 pA, and the replica testbench gave
1.00 uA at code 1 and 0.086 uA at code 0 again. The sidewall grading (mjsw 0.23) is softer than the
bottom's (mj 0.34), so at 2 V of reverse bias the bottom's share reads about 15 % high, which errs
towards more load on D and SF.
