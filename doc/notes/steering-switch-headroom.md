# Steering switch headroom at ss_cold

A pfet_01v8 steering switch (w=1 l=0.15) carrying 2 uA into OUT at 0.8 V needs its source at
1.08 V at ss_cold, and still 1.01 V at ten times the width, because its gate can go no lower than
VSS and its threshold there is near 1 V with the well at VDDA. That leaves about 0.54 V of the
1.62 V supply for the unit source and its cascode. The case came from a reading of the plan and
was confirmed by a single-device operating point at ss_cold (schematic, a `signoff sim` run of
a one-off deck, not kept).

Fix: the switches are pfet_01v8_lvt (w=1 l=0.35), whose source sits at 0.88 V in the same case,
and the units and cascodes are lvt as well. The linearity testbench prints the least VDS - VDSAT
of the MSB unit and its cascode at full scale (``array_margin_mv``), and a project row holds it to
50 mV at every corner.
