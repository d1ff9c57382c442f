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
The record was made by `make curve-data` on commit 86bc730, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 146 s of wall time on two workers.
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
| 1 | 566.508 | 771.232 | 563.688 | 495.918 | 563.002 | 345.541 |
| 2 | 397.649 | 474.533 | 394.466 | 361.037 | 394.692 | 290.118 |
| 5 | 225.891 | 256.007 | 224.678 | 230.388 | 226.087 | 212.981 |
| 10 | 141.462 | 165.327 | 141.360 | 160.502 | 142.803 | 158.674 |
| 20 | 89.598 | 110.143 | 90.345 | 111.206 | 91.855 | 113.844 |
| 50 | 55.109 | 67.669 | 55.835 | 68.995 | 56.975 | 71.128 |

## Delay at ss_cold, 1.62 V, -40 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 431.855 | 855.629 | 426.726 | 497.460 | 425.491 | 349.654 |
| 2 | 302.028 | 538.294 | 297.880 | 377.232 | 298.143 | 296.506 |
| 5 | 169.487 | 288.319 | 168.106 | 245.842 | 168.423 | 220.919 |
| 10 | 105.493 | 183.361 | 104.920 | 170.758 | 105.542 | 164.892 |
| 20 | 70.258 | 120.596 | 70.237 | 117.781 | 70.895 | 117.850 |
| 50 | 48.534 | 73.857 | 48.697 | 73.296 | 49.198 | 73.998 |

## Delay at ff_hot, 1.98 V, 125 C

| Overdrive (mV) | Code 0 rise (ns) | Code 0 fall (ns) | Code 16 rise (ns) | Code 16 fall (ns) | Code 31 rise (ns) | Code 31 fall (ns) |
|---|---|---|---|---|---|---|
| 1 | 646.138 | 495.443 | 656.388 | 346.370 | 666.589 | 268.474 |
| 2 | 470.888 | 298.731 | 475.386 | 256.325 | 482.751 | 226.223 |
| 5 | 279.398 | 175.598 | 281.076 | 172.429 | 285.114 | 170.055 |
| 10 | 178.335 | 122.364 | 179.602 | 125.826 | 182.292 | 130.172 |
| 20 | 112.201 | 87.036 | 113.442 | 91.158 | 115.608 | 96.004 |
| 50 | 65.175 | 56.649 | 66.213 | 59.100 | 67.728 | 62.020 |
