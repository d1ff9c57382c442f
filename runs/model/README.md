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

The record was made by `make linearity` on commit a069716, with uncommitted changes to
README.md, doc/datasheet.md. This file and trip_points.csv were written from it by
tb/records/linearity.py. The model bench took 829 s of wall time on two workers, and the
model's runs at every code took 0.2 s.

## Summary

The last column is the figure that the model bench printed for row model_trip, the largest
magnitude of the difference over the compared codes.

| Corner | LSB (mV) | Worst DNL (LSB) | Worst INL (LSB) | Largest model − transistors (mV) | model.trip_diff_mv |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 1.0581 | +0.0040 (code 1) | +0.0141 (code 7) | +0.0105 (code 0) | 0.010 |
| ss_cold (ss, 1.62 V, -40 C, res and cap high) | 1.0707 | +0.0078 (code 1) | +0.0271 (code 7) | +0.0119 (code 0) | 0.012 |
| ff_hot (ff, 1.98 V, 125 C, res and cap low) | 1.0611 | +0.0021 (code 1) | +0.0069 (code 7) | +0.0067 (code 31) | 0.007 |

## tt (1.8 V, 27 C)

| Code | Model (mV) | DNL (LSB) | INL (LSB) | Transistors (mV) | Transistors' INL (LSB) | Model − transistors (mV) |
|---|---|---|---|---|---|---|
| 0 | -16.9321 |  | +0.0000 | -16.9426 | +0.0000 | +0.0105 |
| 1 | -15.8697 | +0.0040 | +0.0040 |  |  |  |
| 2 | -14.8081 | +0.0033 | +0.0073 |  |  |  |
| 3 | -13.7472 | +0.0026 | +0.0099 |  |  |  |
| 4 | -12.6869 | +0.0020 | +0.0119 | -12.6931 | +0.0160 | +0.0061 |
| 5 | -11.6275 | +0.0013 | +0.0132 |  |  |  |
| 6 | -10.5685 | +0.0007 | +0.0139 |  |  |  |
| 7 | -9.5102 | +0.0002 | +0.0141 |  |  |  |
| 8 | -8.4522 | -0.0001 | +0.0141 | -8.4548 | +0.0213 | +0.0027 |
| 9 | -7.3947 | -0.0006 | +0.0134 |  |  |  |
| 10 | -6.3376 | -0.0010 | +0.0124 |  |  |  |
| 11 | -5.2809 | -0.0013 | +0.0111 |  |  |  |
| 12 | -4.2242 | -0.0014 | +0.0097 | -4.2253 | +0.0183 | +0.0011 |
| 13 | -3.1680 | -0.0018 | +0.0079 |  |  |  |
| 14 | -2.1118 | -0.0019 | +0.0060 |  |  |  |
| 15 | -1.0558 | -0.0020 | +0.0040 |  |  |  |
| 16 | 0.0003 | -0.0019 | +0.0021 | 0.0002 | +0.0117 | +0.0000 |
| 17 | 1.0562 | -0.0021 | +0.0000 |  |  |  |
| 18 | 2.1122 | -0.0020 | -0.0020 |  |  |  |
| 19 | 3.1683 | -0.0019 | -0.0039 |  |  |  |
| 20 | 4.2248 | -0.0016 | -0.0055 | 4.2239 | +0.0032 | +0.0009 |
| 21 | 5.2813 | -0.0016 | -0.0071 |  |  |  |
| 22 | 6.3380 | -0.0013 | -0.0084 |  |  |  |
| 23 | 7.3951 | -0.0010 | -0.0094 |  |  |  |
| 24 | 8.4527 | -0.0005 | -0.0099 | 8.4499 | -0.0029 | +0.0027 |
| 25 | 9.5106 | -0.0002 | -0.0101 |  |  |  |
| 26 | 10.5689 | +0.0002 | -0.0099 |  |  |  |
| 27 | 11.6278 | +0.0007 | -0.0092 |  |  |  |
| 28 | 12.6875 | +0.0014 | -0.0077 | 12.6813 | -0.0042 | +0.0062 |
| 29 | 13.7476 | +0.0019 | -0.0058 |  |  |  |
| 30 | 14.8085 | +0.0026 | -0.0033 |  |  |  |
| 31 | 15.8701 | +0.0033 | +0.0000 | 15.8601 | +0.0000 | +0.0100 |

## ss_cold (ss, 1.62 V, -40 C, res and cap high)

| Code | Model (mV) | DNL (LSB) | INL (LSB) | Transistors (mV) | Transistors' INL (LSB) | Model − transistors (mV) |
|---|---|---|---|---|---|---|
| 0 | -17.1532 |  | +0.0000 | -17.1652 | +0.0000 | +0.0119 |
| 1 | -16.0742 | +0.0078 | +0.0078 |  |  |  |
| 2 | -14.9967 | +0.0063 | +0.0141 |  |  |  |
| 3 | -13.9207 | +0.0049 | +0.0190 |  |  |  |
| 4 | -12.8460 | +0.0037 | +0.0227 | -12.8527 | +0.0274 | +0.0066 |
| 5 | -11.7726 | +0.0025 | +0.0252 |  |  |  |
| 6 | -10.7003 | +0.0014 | +0.0266 |  |  |  |
| 7 | -9.6291 | +0.0005 | +0.0271 |  |  |  |
| 8 | -8.5588 | -0.0004 | +0.0267 | -8.5618 | +0.0347 | +0.0030 |
| 9 | -7.4893 | -0.0012 | +0.0255 |  |  |  |
| 10 | -6.4205 | -0.0018 | +0.0237 |  |  |  |
| 11 | -5.3524 | -0.0024 | +0.0213 |  |  |  |
| 12 | -4.2847 | -0.0029 | +0.0184 | -4.2854 | +0.0284 | +0.0007 |
| 13 | -3.2175 | -0.0033 | +0.0151 |  |  |  |
| 14 | -2.1506 | -0.0036 | +0.0116 |  |  |  |
| 15 | -1.0839 | -0.0038 | +0.0078 |  |  |  |
| 16 | -0.0174 | -0.0040 | +0.0038 | -0.0168 | +0.0148 | -0.0006 |
| 17 | 1.0492 | -0.0038 | +0.0000 |  |  |  |
| 18 | 2.1159 | -0.0038 | -0.0038 |  |  |  |
| 19 | 3.1828 | -0.0036 | -0.0074 |  |  |  |
| 20 | 4.2501 | -0.0033 | -0.0106 | 4.2498 | -0.0007 | +0.0003 |
| 21 | 5.3177 | -0.0029 | -0.0135 |  |  |  |
| 22 | 6.3859 | -0.0024 | -0.0159 |  |  |  |
| 23 | 7.4546 | -0.0018 | -0.0178 |  |  |  |
| 24 | 8.5241 | -0.0012 | -0.0189 | 8.5212 | -0.0115 | +0.0029 |
| 25 | 9.5944 | -0.0004 | -0.0193 |  |  |  |
| 26 | 10.6657 | +0.0005 | -0.0189 |  |  |  |
| 27 | 11.7380 | +0.0014 | -0.0174 |  |  |  |
| 28 | 12.8114 | +0.0025 | -0.0149 | 12.8049 | -0.0110 | +0.0065 |
| 29 | 13.8860 | +0.0037 | -0.0112 |  |  |  |
| 30 | 14.9621 | +0.0049 | -0.0063 |  |  |  |
| 31 | 16.0395 | +0.0063 | +0.0000 | 16.0290 | +0.0000 | +0.0105 |

## ff_hot (ff, 1.98 V, 125 C, res and cap low)

| Code | Model (mV) | DNL (LSB) | INL (LSB) | Transistors (mV) | Transistors' INL (LSB) | Model − transistors (mV) |
|---|---|---|---|---|---|---|
| 0 | -16.9189 |  | +0.0000 | -16.9250 | +0.0000 | +0.0061 |
| 1 | -15.8556 | +0.0021 | +0.0021 |  |  |  |
| 2 | -14.7929 | +0.0016 | +0.0036 |  |  |  |
| 3 | -13.7304 | +0.0013 | +0.0050 |  |  |  |
| 4 | -12.6685 | +0.0007 | +0.0057 | -12.6715 | +0.0086 | +0.0031 |
| 5 | -11.6066 | +0.0007 | +0.0064 |  |  |  |
| 6 | -10.5452 | +0.0003 | +0.0067 |  |  |  |
| 7 | -9.4839 | +0.0002 | +0.0069 |  |  |  |
| 8 | -8.4230 | -0.0002 | +0.0068 | -8.4246 | +0.0112 | +0.0016 |
| 9 | -7.3621 | -0.0002 | +0.0066 |  |  |  |
| 10 | -6.3016 | -0.0005 | +0.0061 |  |  |  |
| 11 | -5.2411 | -0.0005 | +0.0055 |  |  |  |
| 12 | -4.1810 | -0.0009 | +0.0046 | -4.1814 | +0.0102 | +0.0004 |
| 13 | -3.1207 | -0.0008 | +0.0038 |  |  |  |
| 14 | -2.0606 | -0.0010 | +0.0029 |  |  |  |
| 15 | -1.0005 | -0.0009 | +0.0020 |  |  |  |
| 16 | 0.0595 | -0.0010 | +0.0010 | 0.0593 | +0.0068 | +0.0002 |
| 17 | 1.1196 | -0.0009 | +0.0001 |  |  |  |
| 18 | 2.1796 | -0.0010 | -0.0010 |  |  |  |
| 19 | 3.2398 | -0.0008 | -0.0018 |  |  |  |
| 20 | 4.2998 | -0.0010 | -0.0028 | 4.2996 | +0.0030 | +0.0002 |
| 21 | 5.3602 | -0.0007 | -0.0035 |  |  |  |
| 22 | 6.4206 | -0.0007 | -0.0041 |  |  |  |
| 23 | 7.4812 | -0.0004 | -0.0045 |  |  |  |
| 24 | 8.5420 | -0.0003 | -0.0049 | 8.5403 | -0.0003 | +0.0017 |
| 25 | 9.6030 | +0.0000 | -0.0049 |  |  |  |
| 26 | 10.6642 | +0.0001 | -0.0048 |  |  |  |
| 27 | 11.7258 | +0.0005 | -0.0044 |  |  |  |
| 28 | 12.7873 | +0.0005 | -0.0039 | 12.7829 | -0.0018 | +0.0044 |
| 29 | 13.8495 | +0.0010 | -0.0029 |  |  |  |
| 30 | 14.9118 | +0.0012 | -0.0017 |  |  |  |
| 31 | 15.9747 | +0.0017 | +0.0000 | 15.9681 | +0.0000 | +0.0067 |
