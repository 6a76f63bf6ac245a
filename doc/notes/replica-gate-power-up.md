# Replica gate during power-up

With VPA up and VDDA absent, the replica gate G has no DC path: the level-shift sink is off and
the follower is off. VPA couples it up through the follower's well, and it sat at 1.9 V (schematic, the start-up testbench at tt, VPA first), which
puts 1.9 V on the gate of the thin replica unit and turns it and the floor's sense units hard on.

A first fix held G at VSS with a third pull-down in the gate guard. The power-up testbench (schematic, `signoff sim signoff/stack_bias.toml powerup --corner tt`)
then showed 2.18 V across the thin cascode MC at tt (VPA first, 1 ms ramps): as VDDA came up, the
range mirror drove X before the guard let go, and with G clamped the replica could not take the
current, so X ran up to 3 V.

Fix: G is held through 200 kOhm only. That keeps it near VSS while the bias is dead, and the
level-shift follower overrides it as soon as X rises, so the replica loop closes before the guard
releases. The worst voltage across a 1.8 V device in that case fell to the 1.80 V of VDDA in the same
testbench, and stays at the analog supply in the CI run of de4f6a8.

Most of the level-shift sink is now drawn from VPA (note "Replica drain at FET2's drain"), so G has
that path to VSS whenever VPA is up, with or without VDDA.
