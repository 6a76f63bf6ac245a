# Model records

Every figure on this page comes from the real-number model (`model/stack_bias.sv`) in Icarus,
not from transistors. At each corner we ran the model's block testbenches once a mismatch
sample and took each model parameter's mean and spread over the samples. We then drew 1,000
parameter sets from them with seed 1, ran the model at every code of both ranges once a
set, and read DNL, INL and full scale as the linearity testbench reads them, against the
end-point line of codes 0 to 63. The model also ran once with each sample's own parameters.

Each parameter is drawn on its own, as if the parameters were independent. They are not: the
seven unary groups share the array's reference, the range gains and the stack ratio share
mirrors and the replica, and the stack ratio and offset are one straight-line fit, so they move
together. The block testbenches also draw their own mismatch each, so one sample's parameters
do not come from one circuit. The spreads below are therefore an estimate.

The model's stack current is a straight line in the replica current. Under mismatch the
transistors' ratio of stack to replica current changes by several percent from code 1 to full
scale, which is the cause of their INL, and the fitted line can cross zero below code 1. The
model then holds the stack current at zero for code 0 and, at times, code 1, and its low-range
DNL and INL fail at the lowest steps. The transistors show no such step, so these failures
belong to the model's straight line and not to the circuit.

The records were made by `make records` at commit 8bdaa64 (its block runs with mismatch at b9643e3, whose block testbenches are the same).

## tt

### 1,000 draws from 30 mismatch samples (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.08477 | 1 | 1 | 78 |
| \|INL\| low range (LSB) | at most 0.5 | 0.09149 | 1 | 1.562 | 79 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.0752 | 0.166 | 0.2195 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.0829 | 0.1698 | 0.2177 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.118 | 4.564 | 4.834 | 177 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.04884 |  | 0.04884 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.47 | 18.07 | 18.88 | 131 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04536 |  | 0.04536 | 0 |

Failures:

- \|DNL\| low range (LSB): 78 of 1000 outside at most 0.5, worst 1
- \|INL\| low range (LSB): 79 of 1000 outside at most 0.5, worst 1.562
- Full scale, low range (mA): 177 of 1000 outside 3.68 to 4.32, worst 4.834
- Full scale, high range (mA): 131 of 1000 outside 14.72 to 17.28, worst 18.88
- DNL failures of the low range are at the step to code 1

### Each of the 30 samples' own parameters (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.07417 | 0.3897 | 0.3914 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.09093 | 0.3958 | 0.3979 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.07095 | 0.1282 | 0.1297 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.08187 | 0.1814 | 0.1906 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.099 | 4.664 | 4.717 | 4 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.05199 |  | 0.05199 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.41 | 18.2 | 18.4 | 2 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04236 |  | 0.04236 | 0 |

Failures:

- Full scale, low range (mA): 4 of 30 outside 3.68 to 4.32, worst 4.717
- Full scale, high range (mA): 2 of 30 outside 14.72 to 17.28, worst 18.4

The model's low-range stack current at code 0 is held at zero in 8 of the 30 samples.

## ss_cold

### 1,000 draws from 30 mismatch samples (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.1124 | 1 | 1 | 144 |
| \|INL\| low range (LSB) | at most 0.5 | 0.1224 | 1.427 | 2.153 | 148 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.09578 | 0.2179 | 0.369 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.1062 | 0.2293 | 0.3708 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.051 | 4.549 | 4.858 | 154 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.05479 |  | 0.05479 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.22 | 17.97 | 18.83 | 125 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04954 |  | 0.04954 | 0 |

Failures:

- \|DNL\| low range (LSB): 144 of 1000 outside at most 0.5, worst 1
- \|INL\| low range (LSB): 148 of 1000 outside at most 0.5, worst 2.153
- Full scale, low range (mA): 154 of 1000 outside 3.68 to 4.32, worst 4.858
- Full scale, high range (mA): 125 of 1000 outside 14.72 to 17.28, worst 18.83
- DNL failures of the low range are at the step to code 1

### Each of the 30 samples' own parameters (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.1008 | 0.6863 | 0.6935 | 4 |
| \|INL\| low range (LSB) | at most 0.5 | 0.1241 | 0.6863 | 0.6935 | 4 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.09021 | 0.165 | 0.1673 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.103 | 0.2298 | 0.2421 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.03 | 4.662 | 4.726 | 4 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.05873 |  | 0.05873 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.13 | 18.09 | 18.3 | 4 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04643 |  | 0.04643 | 0 |

Failures:

- \|DNL\| low range (LSB): 4 of 30 outside at most 0.5, worst 0.6935
- \|INL\| low range (LSB): 4 of 30 outside at most 0.5, worst 0.6935
- Full scale, low range (mA): 4 of 30 outside 3.68 to 4.32, worst 4.726
- Full scale, high range (mA): 4 of 30 outside 14.72 to 17.28, worst 18.3
- DNL failures of the low range are at the step to code 1

The model's low-range stack current at code 0 is held at zero in 10 of the 30 samples.

## ff_hot

### 1,000 draws from 30 mismatch samples (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.06826 | 0.6284 | 1 | 22 |
| \|INL\| low range (LSB) | at most 0.5 | 0.07459 | 0.6284 | 1.051 | 22 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.06381 | 0.1339 | 0.1869 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.07011 | 0.1375 | 0.173 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.229 | 4.645 | 4.89 | 323 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.04474 |  | 0.04474 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.88 | 18.41 | 19.17 | 273 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.04234 |  | 0.04234 | 0 |

Failures:

- \|DNL\| low range (LSB): 22 of 1000 outside at most 0.5, worst 1
- \|INL\| low range (LSB): 22 of 1000 outside at most 0.5, worst 1.051
- Full scale, low range (mA): 323 of 1000 outside 3.68 to 4.32, worst 4.89
- Full scale, high range (mA): 273 of 1000 outside 14.72 to 17.28, worst 19.17
- DNL failures of the low range are at the step to code 1

### Each of the 30 samples' own parameters (model)

| Row | Limit | Median | 99th percentile | Worst | Sets that fail |
|---|---|---|---|---|---|
| \|DNL\| low range (LSB) | at most 0.5 | 0.06172 | 0.1104 | 0.1109 | 0 |
| \|INL\| low range (LSB) | at most 0.5 | 0.07602 | 0.1541 | 0.1616 | 0 |
| \|DNL\| high range (LSB) | at most 0.5 | 0.06055 | 0.1079 | 0.1091 | 0 |
| \|INL\| high range (LSB) | at most 0.5 | 0.06957 | 0.1541 | 0.1616 | 0 |
| Full scale, low range (mA) | 3.68 to 4.32 | 4.21 | 4.733 | 4.781 | 8 |
| Full-scale sigma over mean, low range | at most 0.15 | 0.04717 |  | 0.04717 | 0 |
| Full scale, high range (mA) | 14.72 to 17.28 | 16.83 | 18.54 | 18.72 | 5 |
| Full-scale sigma over mean, high range | at most 0.1 | 0.03941 |  | 0.03941 | 0 |

Failures:

- Full scale, low range (mA): 8 of 30 outside 3.68 to 4.32, worst 4.781
- Full scale, high range (mA): 5 of 30 outside 14.72 to 17.28, worst 18.72

The model's low-range stack current at code 0 is held at zero in 4 of the 30 samples.

The full-scale rows of the specification hold on nominal devices, so a set outside the window
is a record here and no failure of that row. The sigma rows are read from the full scale of
every set, one figure a corner. The INL rows are stretch rows.
