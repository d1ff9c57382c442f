# Trim linearity from the model

The real-number model, rtl/hostrim_model.sv, was run in Icarus at all 32 trim codes at each
of the three locked corners. At each corner it takes the parameters that the model bench
(tb/model.py) wrote in its own run of that corner, from block figures of the extracted
hostrim_core, with the other blocks as schematics. The model's testbench,
tb/model/hostrim_model_tb.sv, finds each rising trip point in test mode by bisection to 0.2
nV, here with every code in its list. The whole channel's trip points at the compared codes
(0, 4, 8, 12, 16, 20, 24, 28 and 31) come from the same runs of the bench, bisected to 0.5
µV, and none of those codes supplied a parameter.

Trip points are VIN − VREF in mV. The LSB is the mean step from code 0 to code 31. The DNL
of a code is its step from the code below over the LSB, minus 1, and its INL is its distance
from the line through codes 0 and 31, in LSB. The transistors' INL is taken the same way
against their own trip points at codes 0 and 31. The worst DNL and INL are the largest in
magnitude, with their sign.

The model carries no mismatch, so these figures hold only the bit weights measured without
mismatch and the curvature of the pair's atanh law. The spread of the steps over mismatch
samples is recorded in runs/mismatch/.

The record was made by `make linearity` on commit b143cea, with no uncommitted change to
tracked files. This file and trip_points.csv were written from it by
tb/records/linearity.py. The model bench took 117 s of wall time on two workers, and the
model's runs at every code took 0.1 s.

## Summary

The last column is the figure that the model bench printed for row model_trip, the largest
magnitude of the difference over the compared codes.

| Corner | LSB (mV) | Worst DNL (LSB) | Worst INL (LSB) | Largest model − transistors (mV) | model.trip_diff_mv |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 1.0768 | +0.0041 (code 1) | +0.0144 (code 7) | +0.0103 (code 0) | 0.010 |
| ss_cold (ss, 1.62 V, -40 C, res and cap high) | 0.8910 | +0.0053 (code 1) | +0.0186 (code 7) | +0.0083 (code 0) | 0.008 |
| ff_hot (ff, 1.98 V, 125 C, res and cap low) | 1.3637 | +0.0033 (code 1) | +0.0114 (code 7) | +0.0134 (code 31) | 0.013 |

## tt (1.8 V, 27 C)

| Code | Model (mV) | DNL (LSB) | INL (LSB) | Transistors (mV) | Transistors' INL (LSB) | Model − transistors (mV) |
|---|---|---|---|---|---|---|
| 0 | -17.2350 |  | +0.0000 | -17.2453 | +0.0000 | +0.0103 |
| 1 | -16.1538 | +0.0041 | +0.0041 |  |  |  |
| 2 | -15.0735 | +0.0033 | +0.0074 |  |  |  |
| 3 | -13.9939 | +0.0026 | +0.0100 |  |  |  |
| 4 | -12.9150 | +0.0021 | +0.0121 | -12.9206 | +0.0164 | +0.0056 |
| 5 | -11.8368 | +0.0013 | +0.0134 |  |  |  |
| 6 | -10.7592 | +0.0007 | +0.0142 |  |  |  |
| 7 | -9.6822 | +0.0002 | +0.0144 |  |  |  |
| 8 | -8.6056 | -0.0001 | +0.0143 | -8.6077 | +0.0219 | +0.0021 |
| 9 | -7.5295 | -0.0007 | +0.0136 |  |  |  |
| 10 | -6.4539 | -0.0010 | +0.0126 |  |  |  |
| 11 | -5.3786 | -0.0013 | +0.0113 |  |  |  |
| 12 | -4.3033 | -0.0014 | +0.0098 | -4.3040 | +0.0187 | +0.0006 |
| 13 | -3.2285 | -0.0018 | +0.0081 |  |  |  |
| 14 | -2.1538 | -0.0019 | +0.0061 |  |  |  |
| 15 | -1.0793 | -0.0020 | +0.0041 |  |  |  |
| 16 | -0.0046 | -0.0020 | +0.0021 | -0.0046 | +0.0115 | +0.0000 |
| 17 | 1.0699 | -0.0021 | +0.0000 |  |  |  |
| 18 | 2.1444 | -0.0020 | -0.0020 |  |  |  |
| 19 | 3.2191 | -0.0019 | -0.0040 |  |  |  |
| 20 | 4.2941 | -0.0016 | -0.0056 | 4.2932 | +0.0030 | +0.0008 |
| 21 | 5.3691 | -0.0016 | -0.0072 |  |  |  |
| 22 | 6.4444 | -0.0013 | -0.0085 |  |  |  |
| 23 | 7.5201 | -0.0010 | -0.0095 |  |  |  |
| 24 | 8.5963 | -0.0005 | -0.0100 | 8.5930 | -0.0038 | +0.0033 |
| 25 | 9.6728 | -0.0002 | -0.0103 |  |  |  |
| 26 | 10.7498 | +0.0002 | -0.0101 |  |  |  |
| 27 | 11.8274 | +0.0007 | -0.0093 |  |  |  |
| 28 | 12.9057 | +0.0015 | -0.0079 | 12.8992 | -0.0046 | +0.0065 |
| 29 | 13.9845 | +0.0019 | -0.0059 |  |  |  |
| 30 | 15.0641 | +0.0026 | -0.0033 |  |  |  |
| 31 | 16.1444 | +0.0033 | +0.0000 | 16.1345 | +0.0000 | +0.0100 |

## ss_cold (ss, 1.62 V, -40 C, res and cap high)

| Code | Model (mV) | DNL (LSB) | INL (LSB) | Transistors (mV) | Transistors' INL (LSB) | Model − transistors (mV) |
|---|---|---|---|---|---|---|
| 0 | -14.2395 |  | +0.0000 | -14.2477 | +0.0000 | +0.0083 |
| 1 | -13.3438 | +0.0053 | +0.0053 |  |  |  |
| 2 | -12.4489 | +0.0044 | +0.0097 |  |  |  |
| 3 | -11.5549 | +0.0033 | +0.0130 |  |  |  |
| 4 | -10.6616 | +0.0026 | +0.0157 | -10.6662 | +0.0196 | +0.0047 |
| 5 | -9.7691 | +0.0016 | +0.0173 |  |  |  |
| 6 | -8.8772 | +0.0011 | +0.0184 |  |  |  |
| 7 | -7.9860 | +0.0002 | +0.0186 |  |  |  |
| 8 | -7.0951 | -0.0002 | +0.0184 | -7.0974 | +0.0249 | +0.0023 |
| 9 | -6.2050 | -0.0009 | +0.0175 |  |  |  |
| 10 | -5.3150 | -0.0012 | +0.0163 |  |  |  |
| 11 | -4.4256 | -0.0018 | +0.0146 |  |  |  |
| 12 | -3.5363 | -0.0019 | +0.0127 | -3.5374 | +0.0204 | +0.0010 |
| 13 | -2.6474 | -0.0024 | +0.0103 |  |  |  |
| 14 | -1.7586 | -0.0024 | +0.0079 |  |  |  |
| 15 | -0.8700 | -0.0027 | +0.0052 |  |  |  |
| 16 | 0.0189 | -0.0024 | +0.0028 | 0.0183 | +0.0110 | +0.0006 |
| 17 | 0.9074 | -0.0028 | +0.0001 |  |  |  |
| 18 | 1.7962 | -0.0025 | -0.0025 |  |  |  |
| 19 | 2.6849 | -0.0026 | -0.0050 |  |  |  |
| 20 | 3.5739 | -0.0022 | -0.0072 | 3.5730 | +0.0005 | +0.0009 |
| 21 | 4.4630 | -0.0021 | -0.0093 |  |  |  |
| 22 | 5.3526 | -0.0016 | -0.0109 |  |  |  |
| 23 | 6.2424 | -0.0014 | -0.0123 |  |  |  |
| 24 | 7.1327 | -0.0007 | -0.0130 | 7.1306 | -0.0068 | +0.0021 |
| 25 | 8.0234 | -0.0004 | -0.0133 |  |  |  |
| 26 | 8.9148 | +0.0004 | -0.0129 |  |  |  |
| 27 | 9.8066 | +0.0009 | -0.0120 |  |  |  |
| 28 | 10.6992 | +0.0018 | -0.0102 | 10.6941 | -0.0075 | +0.0051 |
| 29 | 11.5923 | +0.0024 | -0.0078 |  |  |  |
| 30 | 12.4865 | +0.0035 | -0.0043 |  |  |  |
| 31 | 13.3812 | +0.0043 | +0.0000 | 13.3737 | +0.0000 | +0.0075 |

## ff_hot (ff, 1.98 V, 125 C, res and cap low)

| Code | Model (mV) | DNL (LSB) | INL (LSB) | Transistors (mV) | Transistors' INL (LSB) | Model − transistors (mV) |
|---|---|---|---|---|---|---|
| 0 | -21.8594 |  | +0.0000 | -21.8717 | +0.0000 | +0.0124 |
| 1 | -20.4913 | +0.0033 | +0.0033 |  |  |  |
| 2 | -19.1240 | +0.0026 | +0.0059 |  |  |  |
| 3 | -17.7575 | +0.0021 | +0.0080 |  |  |  |
| 4 | -16.3917 | +0.0015 | +0.0095 | -16.3982 | +0.0140 | +0.0064 |
| 5 | -15.0266 | +0.0011 | +0.0106 |  |  |  |
| 6 | -13.6621 | +0.0006 | +0.0112 |  |  |  |
| 7 | -12.2981 | +0.0002 | +0.0114 |  |  |  |
| 8 | -10.9347 | -0.0002 | +0.0112 | -10.9373 | +0.0186 | +0.0026 |
| 9 | -9.5717 | -0.0005 | +0.0107 |  |  |  |
| 10 | -8.2090 | -0.0008 | +0.0100 |  |  |  |
| 11 | -6.8468 | -0.0010 | +0.0090 |  |  |  |
| 12 | -5.4847 | -0.0012 | +0.0077 | -5.4851 | +0.0168 | +0.0004 |
| 13 | -4.1229 | -0.0014 | +0.0064 |  |  |  |
| 14 | -2.7613 | -0.0015 | +0.0049 |  |  |  |
| 15 | -1.3998 | -0.0016 | +0.0033 |  |  |  |
| 16 | -0.0385 | -0.0017 | +0.0016 | -0.0383 | +0.0111 | -0.0001 |
| 17 | 1.3230 | -0.0016 | +0.0000 |  |  |  |
| 18 | 2.6845 | -0.0016 | -0.0016 |  |  |  |
| 19 | 4.0462 | -0.0015 | -0.0031 |  |  |  |
| 20 | 5.4080 | -0.0014 | -0.0045 | 5.4070 | +0.0044 | +0.0010 |
| 21 | 6.7700 | -0.0012 | -0.0057 |  |  |  |
| 22 | 8.1323 | -0.0010 | -0.0067 |  |  |  |
| 23 | 9.4949 | -0.0008 | -0.0075 |  |  |  |
| 24 | 10.8579 | -0.0005 | -0.0080 | 10.8542 | -0.0010 | +0.0037 |
| 25 | 12.2214 | -0.0002 | -0.0081 |  |  |  |
| 26 | 13.5853 | +0.0002 | -0.0079 |  |  |  |
| 27 | 14.9498 | +0.0006 | -0.0073 |  |  |  |
| 28 | 16.3149 | +0.0011 | -0.0063 | 16.3064 | -0.0028 | +0.0086 |
| 29 | 17.6807 | +0.0015 | -0.0047 |  |  |  |
| 30 | 19.0472 | +0.0021 | -0.0026 |  |  |  |
| 31 | 20.4145 | +0.0026 | +0.0000 | 20.4011 | +0.0000 | +0.0134 |
