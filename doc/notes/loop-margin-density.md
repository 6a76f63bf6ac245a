# Loop margins at 6 and 40 points a decade

The stability testbench sweeps each loop from 1 kHz to 300 MHz at 6 points a decade and reads the
margin where the loop gain crosses unity, interpolated between two points. We checked that density
once against 40 points a decade, at every code of both ranges and at all three corners, with

    make stability-density

which runs `signoff sim benches/blocks/blocks.toml stability_density --corner tt,ss_cold,ff_hot -j 2`.
The deck `benches/stability_density.sp` runs the same probes as the stability testbench at both
densities, and `benches/measure.py stability_density` compares them. It is not part of CI and took
about 330 CPU seconds a corner.

Results (schematic, commit 75af58e). The worst code is the one that CI's 6 points a decade find.

| Corner | Loop | Worst code | Margin, 6 a decade (deg) | Same code, 40 a decade (deg) | Change (deg) | Largest change, any code (deg) |
|---|---|---|---|---|---|---|
| tt | buffer | low range, code 5 | 78.68 | 78.65 | 0.03 | 0.05 |
| tt | replica | high range, code 63 | 71.08 | 71.23 | 0.15 | 0.20 |
| ss_cold | buffer | low range, code 4 | 84.40 | 84.35 | 0.05 | 0.08 |
| ss_cold | replica | high range, code 63 | 74.07 | 74.18 | 0.12 | 0.21 |
| ff_hot | buffer | low range, code 8 | 72.60 | 72.59 | 0.00 | 0.02 |
| ff_hot | replica | high range, code 63 | 68.34 | 68.54 | 0.20 | 0.21 |

Every change is under 0.22 degree, so CI keeps 6 points a decade. At 40 points a decade the least
buffer margin at tt moves to low range code 6, 0.04 degree below the figure that CI prints. The
coarse sweep reads the replica loop up to 0.2 degree low, which errs on the safe side.
