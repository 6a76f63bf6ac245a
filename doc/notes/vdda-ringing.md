# VDDA ringing on the drawn array

With the extracted unit array in the whole circuit, the linearity testbench took 102 to 128 s a
run at tt (`signoff sim signoff/stack_bias.toml linearity --corner tt --samples 0`, commits
57fec20, 09de320 and 82c3bcb), against 15.4 s with `--schematic` at 57fec20. The
extraction puts 4.5 pF of n-well and wiring capacitance from VDDA to VSS. With the testbench's
1 nH supply feed that is a 2.1 GHz tank with a Q near 30, and every decoder edge rang it for tens
of nanoseconds. The staircase needed 14,129 time points a range in place of about 6,500.

This is also a real supply fault. Each decoder edge bounces the analog supply of the unit
sources for as long as the ring lasts.

Fix: `supply_decap`, a 10 pF MIM capacitor in series with 10 Ohm of poly from VDDA to VSS, which
damps the tank near critically. The same run at commit 204dad1 took 28 to 34 s with 3,536 time
points a range, and its nominal DNL moved by under 0.01 LSB (extracted array). Gear integration
alone, tried on the run's own deck, brought it to 73 s and was not kept.
