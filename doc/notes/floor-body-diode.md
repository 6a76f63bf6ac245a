# Floor diode drained X through its body

The first floor on X was a diode-connected nfet from the floor node FL into X, in its own p-well
with the body on X. Whenever the floor was off, FL sat below X, so the p-well to FL junction was
forward biased and X leaked into FL. At full scale the replica carried 96 uA of the 252 uA that
the range mirror put into X. The replica block testbench with ideal current sources showed it at
tt (schematic, `make blocks BENCH=replica_loop`).

Fix: the floor became a current comparison. Four stack units on G take their current out of the
IFL reference at node N; only what IFL has left over reaches an NMOS diode, and a PMOS mirror
copies it into X. Every junction in the path stays reverse biased when the floor is off, and the
floor leaks 0.06 nA into X at code 1 of the low range (schematic, `make blocks
BENCH=replica_loop` at tt, after the floor mirror became twenty copies).
