# Each stacked FET as one device

Each FET of the three-FET stack in `benches/pa_stack.spice` is one kit device with `m=64 mult=64`
in place of 64 separate instances of the replica's unit. The kit divides the device's threshold
mismatch by the square root of mult, which is the spread of 64 units summed, and takes the corner
shift of one unit's width, as in the replica. The nominal figures of the linearity testbench are
the same to five digits, and one run takes 16 CPU seconds at tt against 28 s with 64 instances
(commit 75af58e, the runs below).

We checked the mismatch rows on both stacks with the same seeds:

    signoff sim signoff/stack_bias.toml linearity --corner tt --samples 30 -j 2

once in the worktree and once in a scratch copy of it, outside the repository, with the
64-instance file of fa4f8d5 copied over `benches/pa_stack.spice`. Everything else was the same
(commit 75af58e, schematic).

| Row | One device, m=64 | 64 instances | Limit |
|---|---|---|---|
| fs_low_sigma (sigma over mean) | 0.0615 | 0.0767 | 0.15 |
| fs_high_sigma (sigma over mean) | 0.0416 | 0.0500 | 0.10 |
| Mean full scale, low range (mA) | 4.090 | 4.009 | |
| Mean full scale, high range (mA) | 16.265 | 16.079 | |

A sigma estimated from 30 samples has a relative standard error of 1/sqrt(2 x 29), or 13%. The
two runs draw different random numbers for every device, because the 64 instances use up the
sequence in another order, and their full-scale values correlate by only 0.12 sample for sample.
The two estimates are therefore independent, and their difference has a standard error of about
18.6% of sigma: 0.0129 in the low range and 0.0085 in the high range. The one-device figures lie
1.2 and 1.0 standard errors below the 64-instance ones, and the variance ratios (1.56 and 1.44)
are well inside the 5% bounds of an F-test with 29 and 29 degrees of freedom (about 2.1). The two
stacks agree within the sampling spread, and both rows keep a wide margin to their limits.
