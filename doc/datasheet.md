# hostrim datasheet

hostrim is a trimmed continuous-time threshold comparator for undervoltage and power-good
monitors, in SKY130 at 1.8 V. It compares a monitored voltage VIN with a 1.1 V reference
VREF and drives a logic output OUT with about 15 mV of hysteresis. A 5-bit trim code moves
the rising trip point in steps of about 1.07 mV. The code is found once per part at 27 C
and 1.8 V by the IP's own test mode, and is then read from fuses. After that trim the
rising trip point stays within ±4 mV of VREF from -40 to 125 C and 1.62 to 1.98 V.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | analog input | Monitored voltage, a gate. Characterised through 100 kΩ. |
| VREF | analog input | 1.1 V threshold reference, a gate. Characterised through 20 kΩ with 2 pF. |
| OUT | digital output | High once VIN passes the rising trip point, low once VIN drops below the falling one. Drives one kit logic gate. |
| TRIM[4:0] | digital input | Trim code from the part's fuses, offset binary with 16 at mid-scale. Used while TM is low. |
| TM | digital input | High selects test mode and starts a search. Low is normal mode. |
| TCK | digital input | Tester clock, 1 MHz at most. |
| TDO | digital output | The found code, MSB first, one bit per TCK cycle. |

## Modes

- **Normal mode** (TM low). The trim code on TRIM sets the DAC, TDO is 0 and the controller
  is held in reset. The hysteresis current flows only while OUT is high, so the rising trip
  point is the one that test mode trims.
- **Test mode** (TM high). The hysteresis is off and a successive-approximation search sets
  the DAC from the MSB down. Each trial code is held for 64 TCK cycles and kept when OUT is
  high at the end of them. The found code is then shifted out on TDO.
- **Power-up**. OUT is held low until the comparator is biased, a few microseconds after
  the reference starts, and then follows VIN. The reference settles within
  0.6 µs of the supply reaching 90 % at every corner.

## Trim procedure

The tester holds VDD at 1.8 V and the part at 27 C, applies VREF, and sets VIN to the target
threshold plus half a nominal LSB (0.53 mV), so that the search finds the nearest code. TM
is raised on a falling TCK edge, and TCK runs at 1 MHz. The search and readout take 328
cycles (328 µs).

| Bit | Trial code on D from edge | OUT captured at edge | Bit decided at edge | TDO carries the bit in cycle |
|---|---|---|---|---|
| 4 | 3 | 65 | 67 | 323 |
| 3 | 67 | 129 | 131 | 324 |
| 2 | 131 | 193 | 195 | 325 |
| 1 | 195 | 257 | 259 | 326 |
| 0 | 259 | 321 | 323 | 327 |

Edge n is the nth rising TCK edge after TM rises, and cycle n runs from edge n to edge
n + 1. TDO is read on the falling edge inside its cycle and is 0 from cycle 328 on. The
code on TDO is burnt into the fuses that drive TRIM, and TM is then held low.

## Electrical characteristics

The figures are simulated with the drawn and extracted comparator and trim DAC, and the
reference, hysteresis source and output buffer as schematics, at three corners: tt; ss,
1.62 V, -40 C, res and cap high; ff, 1.98 V, 125 C, res and cap low. They come from the
recorded sign-off run in runs/signoff/hostrim, and the controller's from the flow run named
in the README.

| Parameter | Conditions | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|---|
| Trip-point error after trim | 20 samples, -40 and 125 C, 1.62 and 1.98 V | ±4 mV | -1.10 to 1.06 mV | -1.12 to 1.10 mV | ff, 125 C, 1.98 V |
| Trim range, smaller side | 27 C | ≥ 15 mV | 16.05 mV | 15.86 mV | ff, 1.62 V |
| Largest trim step | 27 C | ≤ 1.2 mV | 1.09 mV | 1.11 mV | ss, 1.8 V |
| Propagation delay | 10 mV overdrive, logic-gate load | ≤ 300 ns | 178 ns | 184 ns | ff, 125 C |
| Hysteresis | codes 0, 16 and 31, -40 and 125 C | 10 to 20 mV | 14.9 mV | 14.2 to 15.9 mV | ss and ff |
| Trip-point shift, 1.62 to 1.98 V | one trim code | ≤ 2 mV | 0.00 mV | 0.02 mV | ss and ff |
| Supply current | idle, larger of OUT high and low | ≤ 40 µA | 23.4 µA | | tt only |
| Reference start-up | after the supply reaches 90 % | ≤ 50 µs | 0.43 µs | 0.59 µs | ss, -40 C |
| Test-mode search error | against the best code | ≤ 1 LSB | 0 | 1 LSB | ff |
| Untrimmed offset sigma | 200 samples, tt (runs/mismatch) | | 1.12 mV | | |

The core of comparator and trim DAC covers 8559.4 µm² (signoff/hostrim_core.toml).

## Instantiation

hostrim_analog (ip/hostrim_analog.spice) holds the reference and one channel, with ports
VDD VSS VIN VREF D4 D3 D2 D1 D0 TM OUT. The controller hostrim_tmc (rtl/hostrim_tmc.sv)
takes TCK, TM, OUT and TRIM[4:0] and drives D[4:0] into hostrim_analog and TDO to the
tester pin. Route VIN and VREF as quiet analog nets, and keep OUT's load to one or two
logic gates.
