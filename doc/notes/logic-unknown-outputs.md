# Unknown outputs in the model after power-up

The first power-up test of the decoder (`bash benches/logic/run.sh`, this branch) counted four
unknown outputs: VG1, VG2, VG3 and ISTACK of the stand-in model stayed NaN for up to one update
step (25 ns) after the code pins were driven. The model gives NaN while a pin is unknown and
settled its state only on a fixed step, so a NaN state lasted until the next step. The fix is to
load the state with the static current as soon as it stops being NaN. The real model must do the
same, since the test judges every output from the moment the pins are known.

While the stand-in was written, Icarus 13 returned 1 from `$isunknown` for a concatenation of
known bits (seen for `{therm, CODE2, CODE1, CODE0, RANGE}` and for two known one-bit variables),
which held the model at NaN for good. The
model and the testbenches test for unknown bits with a reduction, `(^value) === 1'bx`, or one
bit at a time.
