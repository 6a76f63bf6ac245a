# Model stack law under mismatch

The model's first stack law was one straight line of the stack current against the X current,
fitted over the gate-drive testbench's nine points from 0.3 to 252 uA. On nominal devices it
agreed with the transistors within 0.38 % of full scale at every corner. Under mismatch the
line crossed zero above the low range's code-0 X current (about 0.3 uA) in 8, 10 and 4 of the
30 samples at tt, ss_cold and ff_hot, so the model held the stack current at zero at code 0.
The first model records then showed 22 to 144 of 1,000 draws failing the low-range DNL row at
the step to code 1 (tt, ss_cold, ff_hot), a step that the transistors never show.

- Cause: the stack-to-replica ratio drifts by several percent between 1 uA and 250 uA under
  mismatch (the replica offset of the INL note), and one line over both ranges is set by the
  high currents. Refitted to the same block runs, the single line missed the low range's own
  points by 2.1 to 2.6 LSB in the worst sample.
- Fix: a line for each range, the low one fitted to the points up to the low range's full-scale
  X current. It follows those points within 0.5 to 0.6 LSB in every sample, no sample clamps,
  and no draw fails a DNL row (model records at commit 13e8b37). The records also draw joint
  parameter sets, so that each range's ratio and offset keep their correlation (0.998 for the low
  range over the 30 samples of each corner).
- What stays: a line cannot show the bend itself, so the model's INL under mismatch (at most
  0.31 LSB) stays below the transistors' (up to 1.43 LSB).
