# Crossings of the specification's ranges

`make crossings` runs each block's shortest testbench and the whole-circuit function, stack,
settling, power-up and stability testbenches at ss_cold and at eight crossings. Besides the
crossings of supply and passives against the locked corners, it pairs fast devices with -40 C at
both supply ends (ff_cold at 1.98 V and 3.6 V, ff_cold_low_supply at 1.62 V and 3.0 V) and slow
devices with 85 C at both supply ends (ss_hot at 1.62 V and 3.0 V, ss_hot_high_supply at 1.98 V
and 3.6 V). The run of the design of d6da382 (schematic blocks with the extracted unit array,
13 minutes on 8 cores, 71 CPU minutes) gave 135 results, of which two missed. doc/crossings.md
holds the table.

Across the nine crossings the function row read 1.88 to 3.13 % of full scale (ff_cold worst), the
stack's worst VDS share 7.7 to 17.0 %, settling 1.76 to 3.26 us, the buffer's phase margin 73.5 to
85.0 degrees and the replica loop's 65.1 to 72.3 degrees (ss_cold_rc_low worst). On the PA side
no 1.8 V device saw more than 1.872 V at power-up (ss_hot_high_supply).

## The two misses

Both are in the row that judges every 1.8 V device at power-up, and both are internal nodes of
the decoder's kit cells on VDDA, which the row holds to VDDA's own maximum of 1.98 V. The row has
no margin there by construction (design review, case 13), and it is kept as it is.

| Crossing | Figure | Where | Cause |
|---|---|---|---|
| ff_cold | 1.98052 V | node a_150_355# of or2_0 and a_299_297# of a21o_1, between series PMOS devices that are both off at code 63 | The node floats between two off devices and settles 0.1 mV above VDDA, and up to 0.4 mV at the end of a ramp. At -40 C the leakage that would pull it back is at its least. VDDA itself stays at 1.97998 V. |
| ss_hot_high_supply | 1.98668 V | node a_299_297# of a21o_1, at the end of the 2 us VDDA ramp of the IREF-open and fast cases | The same floating node takes charge from its own gates as the code pins ramp with VDDA and stands 6.7 mV above VDDA for a moment. |

Neither is mended. The nodes lie inside cells of the standard library, the IP's own supply never
exceeds 1.98 V, and a device sees the excess only while its node floats. A decoder mapped to cells
without a floating node between two off devices would remove both, and is left to the macro's
issue, where the decoder is placed and routed again. Both crossings stay listed in doc/crossings.md
as misses.
