# Staircase dwell

The linearity testbench reads each code as the mean stack current over the last 0.2 us of its
hold: 8 us for codes 0 to 3, 3 us to code 7 and 1.5 us a code after that, about three time
constants of the gate filter at ss_cold. A short dwell leaves part of each step unsettled, and
only the part that is the same from code to code cancels in the DNL. We measured how much the
rows depend on it.

## Record

`make dwell` runs the same staircase with every hold four times as long (`benches/records/dwell.sp`)
on the 30 mismatch samples of signoff's seeds at tt, ss_cold and ff_hot, the samples of CI. It
reads each code at a quarter of its hold, which is CI's dwell, at a half, at three quarters and at
the end, so one run gives both reads. The figures below come from the command that `make dwell`
runs, `signoff sim benches/records/records.toml dwell --corner tt,ss_cold,ff_hot --samples 30 -j 2`,
with the extracted array and the schematic of every other block (design of commit 0f59797, deck
and post-processing of commit 3eba922). It took 146 CPU minutes, 1.5 to 2.2 minutes a run on a
busy machine.

Largest change over the 30 samples between the read at CI's dwell and the read at four times that
dwell. The first three rows of each range are changes of a sample's own figure, and the last is
the largest change of any one code's DNL:

| Change of | Range | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| largest \|DNL\| (LSB) | low | 0.079 | 0.120 | 0.053 |
| largest \|INL\| (LSB) | low | 0.055 | 0.087 | 0.029 |
| full scale (%) | low | 0.097 | 0.159 | 0.047 |
| DNL of one code (LSB) | low | 0.099 | 0.149 | 0.063 |
| largest \|DNL\| (LSB) | high | 0.065 | 0.104 | 0.041 |
| largest \|INL\| (LSB) | high | 0.052 | 0.083 | 0.023 |
| full scale (%) | high | 0.095 | 0.158 | 0.046 |
| DNL of one code (LSB) | high | 0.082 | 0.137 | 0.049 |

The worst sample of each row, which is what the rows judge, moves less. At CI's dwell and at four
times that dwell:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| \|DNL\| low range (LSB) | 0.154 and 0.146 | 0.215 and 0.186 | 0.124 and 0.124 |
| \|DNL\| high range (LSB) | 0.159 and 0.158 | 0.200 and 0.198 | 0.147 and 0.146 |
| \|INL\| low range (LSB) | 0.908 and 0.943 | 1.120 and 1.179 | 0.764 and 0.779 |
| \|INL\| high range (LSB) | 1.260 and 1.293 | 1.428 and 1.494 | 1.142 and 1.163 |

Full scale rises by 0.08 to 0.10 % at tt, 0.12 to 0.16 % at ss_cold and 0.04 to 0.05 % at ff_hot
in every sample, and its sigma over mean does not change in the third digit. The remaining step
settles toward a higher current, so the short read takes full scale low, INL low and the largest
DNL mostly high.

Note that the first read of the long staircase is not exactly CI's read, because in CI the codes
before it had less time as well. At ss_cold it differed from the linearity testbench's own figures
by up to 0.012 LSB in DNL and 0.006 LSB in INL (samples 1 to 3, `signoff sim
signoff/stack_bias.toml linearity --corner ss_cold --samples 3`).

## Decision

A four times longer dwell would roughly double the CPU time of the 93 linearity runs, which are
already the largest part of CI, so the dwell stays at 1.5 us. We take the record as the
uncertainty of the rows that the staircase gives:

- DNL rows: the worst sample reads up to 0.03 LSB high, and one sample's largest \|DNL\| can move by
  0.12 LSB. The largest figure, 0.215 LSB at ss_cold, is far from the 0.5 LSB limit.
- INL rows: the worst sample reads up to 0.07 LSB low (ss_cold, high range).
- Full-scale rows: the nominal current reads up to 0.16 % low, against limits of plus or minus 8 %.
