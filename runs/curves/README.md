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
The record was made by `make curve-data` on commit 76de4e8, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 1138 s of wall time on two workers.
hysteresis.csv and delay.csv hold the figures below, and figures.csv every figure that
the benches printed once.

## Hysteresis at tt, 1.8 V

| Temperature (C) | Code 0 (mV) | Code 16 (mV) | Code 31 (mV) |
|---|---|---|---|
| -40 | 15.100 | 14.900 | 14.880 |
| 0 | 14.920 | 14.740 | 14.720 |
| 27 | 14.860 | 14.680 | 14.680 |
| 85 | 14.900 | 14.740 | 14.740 |
| 125 | 15.080 | 14.900 | 14.900 |

## Delay at tt, 1.8 V, 27 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 566.509 | 767.157 | 563.771 | 495.904 | 564.054 | 349.027 |
| 2 | 397.650 | 471.820 | 394.966 | 361.037 | 395.400 | 292.076 |
| 5 | 226.041 | 254.789 | 225.250 | 230.388 | 226.551 | 213.235 |
| 10 | 141.815 | 164.904 | 141.815 | 160.355 | 143.302 | 158.677 |
| 20 | 89.931 | 110.007 | 90.643 | 111.054 | 92.097 | 113.747 |
| 50 | 55.355 | 67.595 | 56.067 | 68.965 | 57.221 | 71.074 |

## Delay at ss_cold, 1.62 V, -40 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 432.755 | 854.482 | 426.726 | 497.461 | 426.205 | 349.654 |
| 2 | 302.558 | 535.588 | 297.887 | 378.235 | 298.144 | 298.793 |
| 5 | 169.982 | 287.387 | 168.292 | 245.842 | 168.564 | 221.826 |
| 10 | 105.900 | 182.902 | 105.306 | 170.750 | 105.832 | 165.089 |
| 20 | 70.493 | 120.366 | 70.491 | 117.769 | 71.070 | 117.906 |
| 50 | 48.793 | 73.848 | 48.969 | 73.298 | 49.450 | 74.002 |

## Delay at ff_hot, 1.98 V, 125 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 646.677 | 488.231 | 656.388 | 344.510 | 666.598 | 269.516 |
| 2 | 472.297 | 295.254 | 477.541 | 255.281 | 482.762 | 226.249 |
| 5 | 280.303 | 174.512 | 281.964 | 171.620 | 286.194 | 170.029 |
| 10 | 179.159 | 121.681 | 180.390 | 125.292 | 183.044 | 129.809 |
| 20 | 112.738 | 86.696 | 114.001 | 90.830 | 116.141 | 95.705 |
| 50 | 65.554 | 56.450 | 66.616 | 58.913 | 68.109 | 61.830 |
