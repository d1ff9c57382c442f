# Trimmed error against the offset trimmed out

Data for the datasheet's curve of the trip-point error after trim, which `make curves`
draws. The trip_error_range row holds this error only at tester targets 15 mV either side
of VREF, at -40 and 125 C and at 1.62 and 1.98 V.

The trim bench, tb/trim.sp, searches the code at 27 C and 1.8 V for a tester target of
-15, -12.5, -10, -7.5, -5, -2.5, 0, 2.5, 5, 7.5, 10, 12.5 and 15 mV from VREF, which stands for a part
whose trim must move its trip point that far. It then measures the rising trip point at
-40, 27 and 125 C at each locked corner with the corner's own
supply, and the error is that trip point less the target, to 0.02 mV.

The runs were without mismatch on the extracted hostrim_core, with the other blocks as schematics.
The record was made by `make trim-curve` on commit 343fb47, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 2187 s of wall time on two workers.
trim_error.csv holds the figures below, values.csv is copied from signoff's
spec/values.csv of each corner, and figures.csv holds every figure that the bench printed once.

## Worst error at each corner and temperature

The limit is ±4 mV, that of the trip_error row.

| Corner | Supply (V) | Temperature (C) | Range (mV) | Worst (mV) | At target (mV) | Code | Status |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | -40 | -0.44 to 0.36 | -0.440 | 10 | 25 | met |
| tt | 1.8 | 27 | -0.50 to 0.48 | -0.500 | 10 | 25 | met |
| tt | 1.8 | 125 | -0.48 to 0.58 | 0.580 | -10 | 7 | met |
| ss_cold | 1.62 | -40 | -0.42 to 0.36 | -0.420 | 10 | 25 | met |
| ss_cold | 1.62 | 27 | -0.46 to 0.48 | 0.480 | -10 | 7 | met |
| ss_cold | 1.62 | 125 | -0.50 to 0.60 | 0.600 | -10 | 7 | met |
| ff_hot | 1.98 | -40 | -0.72 to 0.62 | -0.720 | -10 | 6 | met |
| ff_hot | 1.98 | 27 | -0.60 to 0.58 | -0.600 | -10 | 6 | met |
| ff_hot | 1.98 | 125 | -0.54 to 0.66 | 0.660 | 10 | 26 | met |

## Error at tt, 1.8 V

| Target (mV) | Code | -40 C (mV) | 27 C (mV) | 125 C (mV) |
|---|---|---|---|---|
| -15 | 2 | 0.000 | 0.180 | 0.320 |
| -12.5 | 4 | -0.360 | -0.200 | -0.080 |
| -10 | 7 | 0.360 | 0.480 | 0.580 |
| -7.5 | 9 | 0.000 | 0.100 | 0.200 |
| -5 | 11 | -0.360 | -0.280 | -0.200 |
| -2.5 | 14 | 0.340 | 0.380 | 0.460 |
| 0 | 16 | -0.020 | 0.010 | 0.060 |
| 2.5 | 18 | -0.400 | -0.380 | -0.340 |
| 5 | 21 | 0.300 | 0.280 | 0.300 |
| 7.5 | 23 | -0.060 | -0.100 | -0.080 |
| 10 | 25 | -0.440 | -0.500 | -0.480 |
| 12.5 | 28 | 0.280 | 0.180 | 0.160 |
| 15 | 30 | -0.080 | -0.200 | -0.220 |

## Error at ss_cold, 1.62 V

| Target (mV) | Code | -40 C (mV) | 27 C (mV) | 125 C (mV) |
|---|---|---|---|---|
| -15 | 2 | -0.020 | 0.160 | 0.340 |
| -12.5 | 4 | -0.360 | -0.200 | -0.040 |
| -10 | 7 | 0.360 | 0.480 | 0.600 |
| -7.5 | 9 | 0.000 | 0.100 | 0.220 |
| -5 | 11 | -0.360 | -0.280 | -0.180 |
| -2.5 | 14 | 0.340 | 0.400 | 0.460 |
| 0 | 16 | -0.020 | 0.020 | 0.060 |
| 2.5 | 18 | -0.380 | -0.380 | -0.340 |
| 5 | 21 | 0.320 | 0.300 | 0.320 |
| 7.5 | 23 | -0.040 | -0.080 | -0.100 |
| 10 | 25 | -0.420 | -0.460 | -0.500 |
| 12.5 | 28 | 0.300 | 0.220 | 0.160 |
| 15 | 30 | -0.040 | -0.160 | -0.240 |

## Error at ff_hot, 1.98 V

| Target (mV) | Code | -40 C (mV) | 27 C (mV) | 125 C (mV) |
|---|---|---|---|---|
| -15 | 2 | -0.020 | 0.140 | 0.200 |
| -12.5 | 4 | -0.360 | -0.240 | -0.180 |
| -10 | 6 | -0.720 | -0.600 | -0.540 |
| -7.5 | 9 | 0.000 | 0.080 | 0.140 |
| -5 | 11 | -0.360 | -0.300 | -0.240 |
| -2.5 | 14 | 0.340 | 0.380 | 0.440 |
| 0 | 16 | -0.040 | 0.000 | 0.060 |
| 2.5 | 18 | -0.400 | -0.380 | -0.320 |
| 5 | 21 | 0.300 | 0.280 | 0.360 |
| 7.5 | 23 | -0.080 | -0.100 | -0.020 |
| 10 | 26 | 0.620 | 0.580 | 0.660 |
| 12.5 | 28 | 0.260 | 0.200 | 0.280 |
| 15 | 30 | -0.080 | -0.180 | -0.100 |
