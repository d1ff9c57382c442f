# Trip points by two methods at ff_hot and 125 C (DR1)

The hysteresis and its two trip points at codes 0, 16 and 31 come from two decks at ff,
1.98 V and 125 C with res and cap low, without mismatch, on the extracted hostrim_core, with the other blocks as schematics:

- the hysteresis bench, tb/hyst.sp, with transient staircases of 2, 0.2 and 0.02 mV;
- tb/records/hyst_hold.sp, dc sweeps of 1 mV, 0.02 mV and 1 µV in which the blocks are
  wired as in the channel except that the hysteresis source takes its enable from a held
  pin (off for the rising trip point, on for the falling one) with TM low, so every point
  has one solution.

The trimmed trip point is compared on two mismatch samples. tb/trim.sp runs its own
search and staircase, and tb/records/trim_methods.sp repeats both and adds a test-mode dc
sweep of 0.02 mV and then 1 µV at the trimmed code in the same run. Both run at 125 C
and 1.98 V after the trim at 27 C and 1.8 V. Trip points are VIN − VREF in mV, and each
difference is the staircase's against the dc sweep.

The record was made by `make hyst-methods` on commit d58da9d, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 105 s of wall time on two workers.
values.csv is copied from signoff's spec/values.csv of each run, and figures.csv holds
every figure that the decks printed once.

## Hysteresis

The two methods differ by at most 0.011 mV, against 0.1 mV.

| Code | Figure | Staircase | Held dc sweep | Difference | Status |
|---|---|---|---|---|---|
| 0 | rising | -21.870 | -21.872 | 0.002 | within 0.1 mV |
| 0 | falling | -37.790 | -37.801 | 0.011 | within 0.1 mV |
| 0 | hysteresis | 15.920 | 15.929 | -0.009 | within 0.1 mV |
| 16 | rising | -0.030 | -0.039 | 0.009 | within 0.1 mV |
| 16 | falling | -15.790 | -15.794 | 0.004 | within 0.1 mV |
| 16 | hysteresis | 15.760 | 15.755 | 0.005 | within 0.1 mV |
| 31 | rising | 20.410 | 20.401 | 0.009 | within 0.1 mV |
| 31 | falling | 4.650 | 4.650 | -0.000 | within 0.1 mV |
| 31 | hysteresis | 15.760 | 15.751 | 0.009 | within 0.1 mV |

## Trimmed trip point

The two methods differ by at most 0.009 mV, against 0.1 mV. The copy must find
the same code and error as tb/trim.sp, since it runs the same sample.

| Sample | trim.sp code | trim.sp error | Copy's code | Staircase error | Test-mode sweep error | Difference | Status |
|---|---|---|---|---|---|---|---|
| 1 | 16 | -0.400 | 16 | -0.400 | -0.391 | -0.009 | within 0.1 mV |
| 2 | 16 | -0.300 | 16 | -0.300 | -0.304 | 0.004 | within 0.1 mV |
