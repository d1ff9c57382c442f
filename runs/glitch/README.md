# OUT after a one-code change of TRIM (R13)

A trim code changed while OUT is in use can flip OUT. The record-only bench
tb/records/glitch.sp (tb/records/glitch.toml) changes the code pins by one code at mid-scale
(15 to 16 and back) and at both ends (0 to 1, 30 to 31 and back), every differing bit on a
1 ns edge into the fixture's kit buffers, at tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low).
It ran without mismatch on the extracted hostrim_core, with the other blocks as schematics.

Each change is run twice: with OUT settled high and VIN a distance d above the falling trip
point of the code in force, and with OUT settled low and VIN d below its rising trip point.
Every transient ramps VIN from 25 mV outside the level, dwells 10 µs and changes the code,
then runs 12 µs more on steps of at most 50 ns. The trip point of the code in force is
bisected first, on whether OUT flips before the change, to 0.05 mV or finer. The largest d
at which the change flips OUT is then bisected to 0.1 mV or finer between the runs so far and
16 mV past the trip point, which must hold. A search that fails, cannot bracket or is still
moving 2 µs before the end prints 999.

The record was made by `make glitch` on commit a8f35a6, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 885 s of wall time on two workers.
glitch.csv holds the figures below, and figures.csv every figure that the bench printed once.

## Summary

36 of 36 searches ran to the end.
The change flipped OUT more than 0.1 mV beyond the new code's trip point in 6 searches (15 to 16 with OUT high, 16 to 15 with OUT high), as far as 6.54 mV from the
trip point of the code in force (15 to 16 at ff_hot) and 6.27 mV from the new code's (16 to 15 at ff_hot).
OUT settled within 0.13 µs of the change in those runs.
VIN stayed at least 8.60 mV inside the new code's hysteresis band in them, so OUT ended in a state that the comparator can hold there.
The other 15 flips reach only as far as the new code's trip point, and OUT settled within 8.93 µs of the change in them.
Where OUT did not flip it moved by at most 0.06 mV, and CO settled within 4.66 µs.

## Largest distance at which the change flips OUT

Distances are in mV. The trip point is VIN − VREF for the code in force (falling with OUT
high, rising with OUT low). The largest flipping d is the largest that flipped, and the
smallest held d the smallest that did not; "none" means that no d above the trip point
flipped. The third distance is the same VIN measured from the new code's trip point, taken
from the reverse change's run, so it leaves out the one-code shift of the trip point itself.
A value of about zero or below there means that the change flipped OUT only as far as the
new code's trip point reaches.

| Corner | Change | OUT | Trip point | Largest flipping d | Against the new code | Smallest held d |
|---|---|---|---|---|---|---|
| tt | 15 to 16 | high | -15.19 | 3.97 | 2.90 | 4.02 |
| tt | 15 to 16 | low | -1.05 | none |  | 0.02 |
| tt | 16 to 15 | high | -14.12 | 2.95 | 4.02 | 3.02 |
| tt | 16 to 15 | low | -0.00 | 1.01 | -0.04 | 1.10 |
| tt | 0 to 1 | high | -31.21 | 1.08 | -0.01 | 1.14 |
| tt | 0 to 1 | low | -16.96 | none |  | 0.02 |
| tt | 1 to 0 | high | -30.12 | none |  | 0.02 |
| tt | 1 to 0 | low | -15.86 | 1.05 | -0.05 | 1.15 |
| tt | 30 to 31 | high | 0.71 | 1.02 | -0.04 | 1.08 |
| tt | 30 to 31 | low | 14.81 | none |  | 0.02 |
| tt | 31 to 30 | high | 1.76 | none |  | 0.02 |
| tt | 31 to 30 | low | 15.87 | 1.05 | 0.00 | 1.15 |
| ss_cold | 15 to 16 | high | -15.00 | 3.84 | 2.76 | 3.89 |
| ss_cold | 15 to 16 | low | -1.10 | none |  | 0.02 |
| ss_cold | 16 to 15 | high | -13.91 | 3.15 | 4.23 | 3.20 |
| ss_cold | 16 to 15 | low | 0.00 | 1.05 | -0.05 | 1.15 |
| ss_cold | 0 to 1 | high | -31.36 | 1.08 | -0.04 | 1.14 |
| ss_cold | 0 to 1 | low | -17.18 | none |  | 0.02 |
| ss_cold | 1 to 0 | high | -30.25 | none |  | 0.02 |
| ss_cold | 1 to 0 | low | -16.08 | 1.05 | -0.05 | 1.15 |
| ss_cold | 30 to 31 | high | 1.04 | 1.05 | -0.04 | 1.11 |
| ss_cold | 30 to 31 | low | 14.94 | none |  | 0.02 |
| ss_cold | 31 to 30 | high | 2.13 | none |  | 0.02 |
| ss_cold | 31 to 30 | low | 16.04 | 1.05 | -0.05 | 1.15 |
| ff_hot | 15 to 16 | high | -15.88 | 6.54 | 5.48 | 6.63 |
| ff_hot | 15 to 16 | low | -1.01 | none |  | 0.02 |
| ff_hot | 16 to 15 | high | -14.82 | 5.22 | 6.27 | 5.31 |
| ff_hot | 16 to 15 | low | 0.04 | 1.01 | -0.05 | 1.10 |
| ff_hot | 0 to 1 | high | -31.93 | 1.05 | -0.02 | 1.11 |
| ff_hot | 0 to 1 | low | -16.92 | none |  | 0.02 |
| ff_hot | 1 to 0 | high | -30.86 | none |  | 0.02 |
| ff_hot | 1 to 0 | low | -15.87 | 1.01 | -0.04 | 1.10 |
| ff_hot | 30 to 31 | high | 0.06 | 1.05 | -0.01 | 1.11 |
| ff_hot | 30 to 31 | low | 14.90 | none |  | 0.02 |
| ff_hot | 31 to 30 | high | 1.11 | none |  | 0.02 |
| ff_hot | 31 to 30 | low | 15.95 | 1.01 | -0.05 | 1.10 |

## Settling after the change

Times in µs from the change. OUT or CO has settled once it stays within 1 % of VDD of its
final value. The flip columns are from the run at the largest flipping d, and the held
columns from the run at the smallest held d, where OUT did not flip and its largest movement
after the change is given in mV. Where the change flipped OUT only as far as the new code's
trip point reaches, the flip at the largest d is a decision at a few tens of µV of
overdrive, so its time is the comparator's delay there and not the glitch's. A decision
slower than the 12 µs after the change reads as held.

| Corner | Change | OUT | OUT settled after a flip | CO settled after a flip | OUT moved at the held d (mV) | CO settled at the held d |
|---|---|---|---|---|---|---|
| tt | 15 to 16 | high | 0.12 | 0.19 | 0.03 | 0.25 |
| tt | 15 to 16 | low | no flip |  | 0.00 | 0.47 |
| tt | 16 to 15 | high | 0.10 | 0.16 | 0.03 | 0.20 |
| tt | 16 to 15 | low | 1.72 | 1.75 | 0.00 | 2.58 |
| tt | 0 to 1 | high | 8.93 | 8.99 | 0.00 | 1.69 |
| tt | 0 to 1 | low | no flip |  | 0.00 | 0.51 |
| tt | 1 to 0 | high | no flip |  | 0.00 | 0.28 |
| tt | 1 to 0 | low | 2.23 | 2.27 | 0.00 | 3.03 |
| tt | 30 to 31 | high | 0.82 | 0.87 | 0.00 | 3.22 |
| tt | 30 to 31 | low | no flip |  | 0.00 | 0.34 |
| tt | 31 to 30 | high | no flip |  | 0.00 | 0.24 |
| tt | 31 to 30 | low | 1.07 | 1.10 | 0.00 | 2.63 |
| ss_cold | 15 to 16 | high | 0.13 | 0.17 | 0.01 | 0.20 |
| ss_cold | 15 to 16 | low | no flip |  | 0.00 | 0.13 |
| ss_cold | 16 to 15 | high | 0.10 | 0.14 | 0.01 | 0.16 |
| ss_cold | 16 to 15 | low | 1.51 | 1.53 | 0.00 | 1.77 |
| ss_cold | 0 to 1 | high | 1.03 | 1.07 | 0.00 | 0.65 |
| ss_cold | 0 to 1 | low | no flip |  | 0.00 | 0.28 |
| ss_cold | 1 to 0 | high | no flip |  | 0.00 | 0.15 |
| ss_cold | 1 to 0 | low | 1.89 | 1.92 | 0.00 | 2.86 |
| ss_cold | 30 to 31 | high | 0.67 | 0.70 | 0.00 | 2.98 |
| ss_cold | 30 to 31 | low | no flip |  | 0.00 | 0.15 |
| ss_cold | 31 to 30 | high | no flip |  | 0.00 | 0.15 |
| ss_cold | 31 to 30 | low | 0.77 | 0.80 | 0.00 | 3.27 |
| ff_hot | 15 to 16 | high | 0.08 | 0.22 | 0.04 | 0.18 |
| ff_hot | 15 to 16 | low | no flip |  | 0.00 | 0.82 |
| ff_hot | 16 to 15 | high | 0.07 | 0.21 | 0.06 | 0.16 |
| ff_hot | 16 to 15 | low | 1.62 | 1.66 | 0.00 | 2.34 |
| ff_hot | 0 to 1 | high | 2.51 | 2.59 | 0.00 | 4.66 |
| ff_hot | 0 to 1 | low | no flip |  | 0.00 | 0.70 |
| ff_hot | 1 to 0 | high | no flip |  | 0.02 | 0.23 |
| ff_hot | 1 to 0 | low | 1.64 | 1.68 | 0.00 | 4.30 |
| ff_hot | 30 to 31 | high | 0.44 | 0.53 | 0.00 | 3.09 |
| ff_hot | 30 to 31 | low | no flip |  | 0.00 | 0.39 |
| ff_hot | 31 to 30 | high | no flip |  | 0.01 | 0.21 |
| ff_hot | 31 to 30 | low | 0.73 | 0.77 | 0.00 | 3.53 |
