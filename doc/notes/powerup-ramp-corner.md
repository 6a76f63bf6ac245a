# Power-up voltage at the supply's own limit

At ff_hot the analog supply is 1.98 V, which is also the limit across any two terminals of a
1.8 V device, so every decoder gate with a high input and a terminal on VSS sits exactly at the
limit. The power-up testbench (schematic, `signoff sim signoff/stack_bias.toml powerup --corner
ff_hot`, commit afa09d3) printed 1.98001 V in the IREF-open case, at the end of the 2 us VDDA
ramp. Two effects, each of a few microvolts, added to the supply there:

- Trapezoidal integration rang point to point on the decoder's stacked internal nodes. The node
  between the two lower NMOS of the `and3_1` cell alternated between +3.9 and -1.9 uV from one
  time point to the next, and an `or2_0` output stood 9 uV above VDDA.
- With gear integration and reltol of 1e-5 the ringing was gone, but the VDDA pin itself rose
  4.5 uV above 1.98 V. The linear ramp's corner steps the current that charges the chip through
  the 1 nH feed, and the feed rings. A real supply does not end its ramp with a step in slope.

Fix: the power-up testbench ramps both supplies as a raised cosine over the same time and runs
with gear integration. The rig's feed is unchanged. The worst case at ff_hot is now the VDDA pin
itself, 1.9799997 V (printed as 1.98), with the same value at reltol of 1e-5. At tt and ss_cold
the worst is a floating node between two off PMOS of an `or2_0` cell, which the gates couple
1.0 mV and 0.5 mV above VDDA during the ramp (1.80105 V and 1.62109 V). The peak stack current
did not move (16.739 mA at ff_hot). All figures are from the schematic, commit dd39c65.
