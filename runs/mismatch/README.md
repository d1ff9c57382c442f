# Mismatch of the untrimmed offset and of the trim steps

Two mismatch runs of 200 and 200 samples at the typical corner, 27 C and 1.8 V, on the extracted hostrim_core, with the other blocks as schematics, with
signoff's fixed seeds. The offset bench gives the untrimmed rising trip point at code 16
(DR8). tb/records/trimdac_steps.sp gives the trip point of all 32 codes in test mode and
prints the largest step, the step from code 15 to 16 and the mean LSB (DR9). It bisects
each trip point to 8 µV on operating points instead of sweeping as the trimdac bench does,
which takes a fifth of the operating points. The trimdac bench and the copy were also run once
without mismatch, and their figures are compared below. The budgets are those of the
architecture (section Budgets).

The record was made by `make mismatch` on commit d16411a, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 2772 s of wall time on two workers.
values.csv is copied from signoff's spec/values.csv and holds every sample.

## Results

| Review item | Figure | Value (mV) | Budget or limit | Status |
|---|---|---|---|---|
| DR8 | Untrimmed offset, sigma | 1.119 | ≤ 1.2 mV (budget) | met |
| DR8 | Untrimmed offset, mean | 0.033 |  |  |
| DR8 | Untrimmed offset, worst sample (magnitude) | 3.310 | ≤ 3.6 mV, 3σ at the budget | met |
| DR9 | Mean LSB (code 0 to 31) | 1.077 |  |  |
| DR9 | Step from code 15 to 16, mean | 1.062 |  |  |
| DR9 | Step from code 15 to 16, sigma | 0.103 | ≤ 0.065 mV, 6 % of the mean LSB (budget) | missed |
| DR9 | Largest step, mean | 1.142 |  |  |
| DR9 | Largest step, sigma | 0.065 |  |  |
| DR9 | Largest step, worst sample | 1.343 | ≤ 1.2 mV (trim_step) | missed in 34 samples |

The samples that gave a figure are 200 of offset, 200 of step_max, 200 of step_msb, 200 of lsb. The largest step of a sample is the one
up to the code below, in this many samples: 9 up to code 1, 24 up to code 2, 9 up to code 3, 18 up to code 4, 4 up to code 5, 7 up to code 6, 1 up to code 7, 44 up to code 8, 5 up to code 12, 49 up to code 16, 1 up to code 20, 1 up to code 22, 19 up to code 24, 1 up to code 26, 1 up to code 27, 4 up to code 28, 2 up to code 30, 1 up to code 31.

## The copy against the trimdac bench, without mismatch

| Figure (mV) | trimdac bench | trimdac_steps | Difference |
|---|---|---|---|
| Trip point at code 0 | -17.240 | -17.243 | -0.003 |
| Trip point at code 16 | 0.000 | -0.005 | -0.005 |
| Trip point at code 31 | 16.130 | 16.131 | 0.001 |
| Smaller side of the range | 16.130 | 16.137 | 0.007 |
| Largest step | 1.090 | 1.085 | -0.005 |
| Smallest step | 1.070 | 1.070 | -0.000 |

Trip points are VIN − VREF. The bench keeps its trip points to 10 µV.
