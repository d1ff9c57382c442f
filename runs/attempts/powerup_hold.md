# Attempts at the power-up row at ff_hot with VIN 2 mV inside the band

The row powerup_hold powers four channels up on 1 µs and 1 ms ramps with VIN 2 mV below the
rising trip point and counts the time OUT is high. At ff_hot (ff, 1.98 V, 125 C) and code
31 the 1 ms ramp reads 1367.9 µs.
The hold lets go a few microseconds after the supply monitor releases the comparator, at
about 1.22 V there. At that supply the core current has fallen with the supply (9.5 % at
1.30 V, 18 % at 1.25 V, against 1.98 V), the step and the LSB with it, and the trip point at
code 31 sits 2.2 mV below its final value at 1.25 V and 1.3 mV below at 1.30 V. VIN 2 mV
below the final trip point is then above it, OUT rises at the release, and the hysteresis
keeps it high. At 5 mV, the row's condition before this release, it read 0.

The monitor must therefore release above about 1.32 V at ff and 125 C, while its highest
threshold over 20 mismatch samples stays at or below 1.55 V at ss and -40 C and at the
crossing of ss with low passives at -40 C (rows monitor_threshold_samples). Figures are
from the monitor bench, nominal, in scratch copies with the patch beside each attempt, at
commit da1eaa0 for attempts 2 and 3 and at c2ea6f3 for attempt 4 (whose patch holds
attempt 2's lines too).

| Attempt | ss_rclow, -40 C | ss_cold, -40 C | tt, 27 C | ff_hot, 125 C |
|---|---|---|---|---|
| 1. Two NMOS VGS (the product) | 1.504 V | 1.466 V | 1.36 V | 1.224 V |
| 2. Six poly segments in series with the first VGS, low-threshold sensor | 1.546 V | 1.491 V | 1.411 V | 1.334 V |
| 3. Four segments, low-threshold sensor | 1.481 V | 1.431 V | 1.321 V | 1.138 V, and no release at -40 and 27 C |
| 4. As 2, the drop in poly of the core resistor's width | 1.539 V | 1.484 V | | 1.309 V |
| 6. A canary of the core's K branch | | 1.448 V | 1.429 V | 1.417 V |
| 7. A PMOS pair comparing pg with rs (the product) | | 1.454 V | 1.414 V | 1.366 V |

## 1. Two NMOS VGS against the supply

- Tried: the monitor of this release, which meets R14 (σ 6.3 to 6.6 mV over 20 samples at
  tt, ss_cold, ff_hot and the ss crossing). Its threshold falls about 1.4 mV/K.
- Figure: 1.224 V at ff_hot, 125 C; the startup bench at ff_hot, code 31 reads 1367.9 µs.
- Why not: 1.2 V is where the trip point at code 31 is over 2 mV low.

## 2. A PTAT drop in place of part of a VGS (powerup_hold_2.patch)

- Tried: 480 kΩ of res_high_po between VDD and the first diode, which carries half of the
  core's diode current, so about 0.19 V of PTAT drop, and a low-threshold NMOS as the
  sensor to take back about as much VGS. The threshold then falls about 0.55 mV/K.
- Figure: 1.334 V at ff_hot, 125 C, but 1.546 V at the ss crossing at -40 C, and 1.264 V at
  the ff crossing with high passives at 125 C.
- Why not: the ss crossing leaves no room for the 2 to 3 σ of mismatch under 1.55 V. The
  spread between the passive crossings, 0.28 V at -40 and 125 C, is larger than at the
  locked corners: the resistor corner alone moved the threshold by 67 mV at ss and 27 C.

## 3. A smaller drop (powerup_hold_3.patch)

- Tried: four segments, about 0.13 V, with the low-threshold sensor.
- Figure: 1.138 V at ff_hot, 125 C; at ff and -40 and 27 C the sensor conducts from the
  sweep's start at 0.9 V, so UVLO never releases inside the sweep.
- Why not: the low-threshold sensor needs the larger drop above it.

## 4. The drop in the core resistor's width (powerup_hold_4.patch)

- Tried: attempt 2 with the six segments drawn 0.69 µm wide and 160 µm long, as the core's
  resistor is, in case the kit's width bias of the poly corners made the drop follow the
  resistor corner.
- Figure: 1.539 V at the ss crossing at -40 C, 1.309 V at ff_hot and 125 C, 1.241 V at the ff
  crossing with high passives at 125 C (-40 and 125 C only; the tt column was not run).
- Why not: the resistor corner still moves the threshold by 55 to 70 mV, so the width is not
  its cause, and the ss crossing stays too close to 1.55 V.

## 5. A low-threshold core mirror (powerup_hold_5.patch)

- Tried: the operating point at ff and 125 C showed where the current goes at low supply.
  The beta multiplier's pfet_01v8 diode needs a VSG of 1.10 V there (1.27 V at ss and
  -40 C), so at 1.25 V its K branch's four nfets sit at 62 mV of VDS, in triode, and the core
  current falls. The patch gives the core a pfet_01v8_lvt mirror at 8 um length, makes pg
  again from a copy of the core current into a diode of the old mirror's size through a
  wide, low-density sink, and feeds the PNP from the low-threshold gate.
- Figure: the core current falls 4.7 % from 1.98 to 1.25 V at ff and 125 C (18 % before),
  and the trip point at code 31 sits 1.15 mV below its final value at 1.30 V (1.32 mV
  before). The startup bench at ff_hot, code 31 read 0 us, since the monitor's threshold
  also moved up with the new mirror.
- Why not: the core current rises 2.4 % at 1.98 V, the PNP's feed and IBN's gate change
  device family, and the flat step would need its temperature balance found again at every
  corner and crossing. The trip point still falls about 1 mV by 1.3 V through the replica and
  the regenerated pg, so the monitor must track the core's headroom in any case.

## 6. A canary of the core's K branch

- Tried: a twin of xmp2 and of the four K-branch nfets with a twin of the core resistor,
  whose top sits half a core resistor's drop below VDD, so that it leaves saturation a
  little before the core does. A quarter of its current pulled the comparison node down
  against a fifth of the core's from pg.
- Figure: 1.391 to 1.452 V nominal over the three corners at -40, 27 and 125 C, and the
  startup bench at ff_hot, code 31 read 0 us. Over 13 mismatch samples at ss_cold and
  -40 C the threshold ran from 1.10 to 1.54 V, and two samples never released below
  1.98 V.
- Why not: the canary's current falls softly, by half over about 200 mV of supply, and
  it was compared at 1.25 to 1 in weak inversion, where two w1 l8 mirrors differ by 15 %
  in one sample. That is the first monitor's fault of R14 again. Below about 1.1 V both
  sides fall together, so the ratio no longer tells the canary from the core.

## 7. A PMOS pair comparing pg with rs (the product)

- Tried: the core's K branch is in saturation when pg stands a few UT above rs. A
  low-threshold PMOS pair compares the two directly, with eight units on the pg side
  and one on the rs side, so the rs side takes the tail once pg - rs passes n*UT*ln(8).
  Its output turns a low-threshold NMOS on against a weak pull-up from pg. The
  threshold is then the core's own pfet_01v8 VSG plus rs and that offset, and no VGS
  of another device.
- Figure: 1.354 to 1.454 V (monitor bench, schematic, no samples). Over 20 samples at ff_hot
  and 125 C, 1.346 to 1.389 V (σ 11.0 mV); over 13 samples at ss_cold and -40 C, 1.436
  to 1.476 V (σ 11.8 mV). The startup and dip benches at ff_hot, code 31 read 0 us.
