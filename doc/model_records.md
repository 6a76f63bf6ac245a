# Model records

Every figure on this page comes from the real-number model (`model/stack_bias.sv`) in Icarus,
not from transistors. At each corner we ran the model's block testbenches once a mismatch
sample. We then drew 1,000
parameter sets with seed 1, each the samples' mean plus a random mix of their deviations,
which keeps each parameter's spread and the correlations among the parameters that the samples
show (the stack ratio and its offset, for one, move together). The model ran at every code of
both ranges once a set, and DNL, INL and full scale were read as the linearity testbench reads
them, against the end-point line of codes 0 to 63. The model also ran once with each sample's
own parameters.

The draws are normal, with the spread and correlations of a few tens of samples, so the tails
are an estimate. The block testbenches also draw their own mismatch each, so one sample's
parameters do not come from one circuit, and correlations between blocks are not kept.

The model's stack current is a straight line in the replica current, one for each range.
Under mismatch the transistors' ratio of stack to replica current changes by several percent
from code 1 to full scale, which is the cause of their INL. A line cannot follow that bend, so
the model's INL reads smaller than the transistors'. Where a line crosses zero above the code-0
current, the model holds the stack current at zero, and the count of such samples is given
at each corner.

The records were made by `make records` at commit 13e8b37.

## tt

### 1,000 draws from 30 mismatch samples (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.07022 | 0.1497 | 0.1944 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.08015 | 0.176 | 0.2043 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.07022 | 0.1497 | 0.1944 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.08029 | 0.176 | 0.2043 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.155 | 4.729 | 4.934 | 323 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.06675 |  | 0.06675 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.47 | 17.97 | 18.44 | 108 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04247 |  | 0.04247 | 0 |

Failures:

- Full scale, low range (mA): 323 of 1000 outside 3.68 to 4.32, worst 4.934
- Full scale, high range (mA): 108 of 1000 outside 14.72 to 17.28, worst 18.44

### Each of the 30 samples' own parameters (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.07095 | 0.1282 | 0.1297 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.08187 | 0.1814 | 0.1906 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.07095 | 0.1282 | 0.1297 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.08187 | 0.1814 | 0.1906 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.111 | 4.835 | 4.886 | 8 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.06653 |  | 0.06653 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.41 | 18.2 | 18.4 | 2 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04236 |  | 0.04236 | 0 |

Failures:

- Full scale, low range (mA): 8 of 30 outside 3.68 to 4.32, worst 4.886
- Full scale, high range (mA): 2 of 30 outside 14.72 to 17.28, worst 18.4

The model's low-range stack current at code 0 is held at zero in 0 of the 30 samples.

## ss_cold

### 1,000 draws from 30 mismatch samples (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.08905 | 0.1946 | 0.2452 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.1016 | 0.232 | 0.3059 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.08925 | 0.1932 | 0.2452 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.1018 | 0.232 | 0.2693 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.082 | 4.754 | 4.957 | 353 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.07677 |  | 0.07677 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.22 | 17.87 | 18.39 | 87 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04664 |  | 0.04664 | 0 |

Failures:

- Full scale, low range (mA): 353 of 1000 outside 3.68 to 4.32, worst 4.957
- Full scale, high range (mA): 87 of 1000 outside 14.72 to 17.28, worst 18.39

### Each of the 30 samples' own parameters (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.09021 | 0.165 | 0.1673 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.103 | 0.2298 | 0.2421 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.09021 | 0.165 | 0.1673 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.103 | 0.2298 | 0.2421 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.035 | 4.857 | 4.919 | 6 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.07642 |  | 0.07642 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.13 | 18.09 | 18.3 | 4 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04643 |  | 0.04643 | 0 |

Failures:

- Full scale, low range (mA): 6 of 30 outside 3.68 to 4.32, worst 4.919
- Full scale, high range (mA): 4 of 30 outside 14.72 to 17.28, worst 18.3

The model's low-range stack current at code 0 is held at zero in 0 of the 30 samples.

## ff_hot

### 1,000 draws from 30 mismatch samples (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.0598 | 0.1266 | 0.1663 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.06814 | 0.1502 | 0.1741 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.0598 | 0.1266 | 0.1663 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.06814 | 0.1502 | 0.1741 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.272 | 4.79 | 4.983 | 429 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.05928 |  | 0.05928 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.87 | 18.28 | 18.77 | 272 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.03943 |  | 0.03943 | 0 |

Failures:

- Full scale, low range (mA): 429 of 1000 outside 3.68 to 4.32, worst 4.983
- Full scale, high range (mA): 272 of 1000 outside 14.72 to 17.28, worst 18.77

### Each of the 30 samples' own parameters (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.06055 | 0.1079 | 0.1091 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.06957 | 0.1541 | 0.1616 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.06055 | 0.1079 | 0.1091 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.06957 | 0.1541 | 0.1616 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.23 | 4.889 | 4.935 | 10 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.05917 |  | 0.05917 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.83 | 18.54 | 18.72 | 5 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.03941 |  | 0.03941 | 0 |

Failures:

- Full scale, low range (mA): 10 of 30 outside 3.68 to 4.32, worst 4.935
- Full scale, high range (mA): 5 of 30 outside 14.72 to 17.28, worst 18.72

The model's low-range stack current at code 0 is held at zero in 0 of the 30 samples.

The full-scale rows of the specification hold on nominal devices, so a set outside the window
is a record here and no failure of that row. The sigma rows are read from the full scale of
every set, one figure a corner. The INL rows are stretch rows.
