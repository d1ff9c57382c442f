# Hysteresis against temperature and delay against overdrive

Data for two of the datasheet's curves, which `make curves` draws. The spec rows hold
these figures only at their worst code and at the ends of the temperature range.

- Hysteresis: the hysteresis bench, tb/hyst.sp, at tt and 1.8 V, at -40, 0, 27, 85 and
  125 C, codes 0, 16 and 31. Its trip points come from staircases of 2, 0.2 and 0.02 mV.
- Delay: the record-only bench tb/records/overdrive.py (tb/records/curves.toml), which
  fills in the model bench's edges deck, tb/model/edges.sp, with overdrives of 1, 2, 5,
  10, 20 and 50 mV at codes 0, 16 and 31, at each locked corner with its own supply and
  temperature. A delay runs from VIN at the pin crossing the trip point to OUT at VDD/2,
  for a step from 30 mV beyond the other trip point, as in the delay bench.

Both ran without mismatch on the extracted hostrim_core, with the other blocks as schematics.
The record was made by `make curve-data` on commit d61d9e7, with uncommitted changes to runs/model/README.md, runs/model/trip_points.csv,
and this file was written from it by tb/records/collect.py.
The simulations took 1266 s of wall time on two workers.
hysteresis.csv and delay.csv hold the figures below, and figures.csv every figure that
the benches printed once.

## Hysteresis at tt, 1.8 V

| Temperature (C) | Code 0 (mV) | Code 16 (mV) | Code 31 (mV) |
|---|---|---|---|
| -40 | 14.960 | 14.680 | 14.700 |
| 0 | 14.460 | 14.300 | 14.320 |
| 27 | 14.260 | 14.140 | 14.140 |
| 85 | 14.080 | 13.980 | 13.960 |
| 125 | 14.140 | 14.040 | 14.040 |

## Delay at tt, 1.8 V, 27 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 566.506 | 755.429 | 563.601 | 489.089 | 562.644 | 351.139 |
| 2 | 397.658 | 469.785 | 394.481 | 360.541 | 395.396 | 292.215 |
| 5 | 226.076 | 254.638 | 225.283 | 229.788 | 226.570 | 213.371 |
| 10 | 141.956 | 164.552 | 141.911 | 160.039 | 143.407 | 158.619 |
| 20 | 90.162 | 109.708 | 90.816 | 110.660 | 92.268 | 113.348 |
| 50 | 55.573 | 67.372 | 56.254 | 68.661 | 57.384 | 70.766 |

## Delay at ss_cold, 1.62 V, -40 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 436.297 | 911.477 | 426.689 | 517.520 | 426.999 | 347.228 |
| 2 | 304.897 | 581.564 | 301.238 | 390.637 | 300.758 | 299.109 |
| 5 | 171.833 | 305.477 | 169.341 | 253.939 | 170.019 | 225.828 |
| 10 | 106.949 | 191.586 | 106.251 | 176.612 | 107.078 | 169.736 |
| 20 | 71.441 | 124.836 | 71.330 | 121.401 | 72.266 | 121.940 |
| 50 | 49.505 | 76.203 | 49.686 | 75.385 | 50.370 | 76.484 |

## Delay at ff_hot, 1.98 V, 125 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 643.406 | 388.925 | 646.399 | 320.138 | 652.837 | 271.471 |
| 2 | 467.390 | 260.955 | 471.378 | 240.124 | 475.930 | 222.263 |
| 5 | 278.723 | 162.980 | 280.024 | 162.663 | 282.840 | 162.505 |
| 10 | 178.268 | 115.709 | 179.551 | 118.983 | 181.324 | 122.778 |
| 20 | 112.351 | 83.159 | 113.488 | 86.498 | 115.134 | 90.302 |
| 50 | 65.396 | 54.432 | 66.330 | 56.407 | 67.524 | 58.643 |
