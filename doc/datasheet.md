# hostrim datasheet

hostrim is a trimmed continuous-time threshold comparator for undervoltage and power-good
monitors, in SKY130 at 1.8 V. It compares a monitored voltage VIN with a 1.1 V reference
VREF and drives a logic output OUT with about 15 mV of hysteresis. A 5-bit trim code moves
the rising trip point in steps of about 1.05 mV, held within 2 % from -40 to 125 C. The code is found once per part at 27 C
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
  point is the one that test mode trims. TRIM must be static while OUT is in use. A
  one-code change at mid-scale (15 to 16 or back) with OUT high can latch OUT low while VIN
  still lies inside the hysteresis band of the new code, up to 6.5 mV above the falling
  trip point of the old code at ff and 125 C and 4.0 mV at tt. After any change of TRIM,
  OUT must be masked for 10 µs. The disturbance is over within 0.25 µs at every corner,
  but with VIN within about 0.1 mV of the new trip point OUT took up to 9 µs to settle
  (runs/glitch, `make glitch`, without mismatch).
- **Test mode** (TM high). The hysteresis is off and a successive-approximation search sets
  the DAC from the MSB down. Each trial code is held for 64 TCK cycles and kept when OUT is
  high at the end of them. The found code is then shifted out on TDO.
- **Power-up and supply dips**. OUT is held low while the supply monitor's UVLO is high,
  below about 1.41 V at tt (1.354 to 1.454 V at the three corners from -40 to 125 C),
  just above where the reference's own K branch would leave saturation, and then until the trim DAC carries its current and about 8 µs
  more, so that the first decision is made with the trim in force. A dip of the supply
  below the monitor's threshold holds OUT low again and restarts the same wait. The
  reference settles within 0.7 µs of the supply reaching 90 % at every corner.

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

The analog figures are simulated with the drawn and extracted comparator and trim DAC, and
the reference, hysteresis source and output buffer as schematics, at the three locked
corners: tt (1.8 V, 27 C); ss, 1.62 V, -40 C, res and cap high; ff, 1.98 V, 125 C, res and cap
low. A row's own conditions set the temperature and supply where it names them. The source
is CI's sign-off run of signoff/hostrim.toml on a clean clone of commit d61d9e7
(runs/signoff/hostrim), where the logic bench runs the controller around the model and the
flow bench takes it through the stock OpenROAD flow. The 200-sample mismatch record
(runs/mismatch) predates the rebuilt reference of the fourth release's second part; the
model's linearity record (runs/model) was made again on it at commit a069716. The From column names the netlist behind each figure.

| Parameter | Conditions | Limit | Typical | Worst | Worst at | From |
|---|---|---|---|---|---|---|
| Trip-point error after trim | 20 samples, -40 and 125 C, 1.62 and 1.98 V | ±4 mV | -0.56 to 0.60 mV | -0.58 to 0.60 mV | tt, 125 C, 1.62 V | extracted core, runs/signoff/hostrim |
| Trip-point error after trim, offset at the range's ends | tester target VREF ± 15 mV, -40 and 125 C, 1.62 and 1.98 V | ±4 mV | -0.35 to 0.45 mV | -0.44 to 0.48 mV | ff, 125 C, 1.62 V | extracted core, runs/signoff/hostrim |
| LSB drift from its 27 C value | -40 and 125 C | ±2 % | -0.47 to 1.01 % | -0.83 to 1.01 % | tt, -40 C | extracted core, runs/signoff/hostrim |
| Trim range, smaller side | 27 C, 1.62 to 1.98 V | ≥ 15 mV | 15.70 mV | 15.59 mV | ff, 1.62 V | extracted core, runs/signoff/hostrim |
| Largest trim step | 27 C, 1.62 to 1.98 V | ≤ 1.2 mV | 1.08 mV | 1.10 mV | ss, 1.98 V | extracted core, runs/signoff/hostrim |
| Propagation delay, slower edge | VIN stepped with a 10 ns edge from 30 mV beyond the other trip point to 10 mV past this one, timed from VIN at the pin crossing the trip point to OUT at VDD/2, logic-gate load, each corner's own supply, -40 and 125 C | ≤ 300 ns | 153 to 188 ns | 193 ns | ss, -40 C | extracted core, runs/signoff/hostrim |
| Hysteresis | codes 0, 16 and 31, -40 and 125 C | 10 to 20 mV | 14.0 to 14.7 mV | 13.4 to 15.6 mV | ss, 125 C and ff, -40 C | extracted core, runs/signoff/hostrim |
| Trip-point shift, 1.62 to 1.98 V | code 16 (mid-scale), -40 and 125 C | ≤ 2 mV | 0.00 mV | 0.02 mV | ss, 125 C | extracted core, runs/signoff/hostrim |
| Supply current | idle, larger of OUT high and low | ≤ 40 µA | 20.6 µA | | tt only | extracted core, runs/signoff/hostrim |
| Reference current on its own supply | code 16, the channel's bias taps not counted | ≤ 7.0 µA | 5.21 µA | | tt only | reference as schematic, runs/signoff/hostrim |
| One channel with its bias taps | code 16, the larger of OUT low and high | ≤ 15.5 µA | 15.35 µA | | tt only | extracted core, runs/signoff/hostrim |
| Reference start-up | after the supply reaches 90 %, slower of a 1 µs and a 1 ms ramp | ≤ 50 µs | 1.25 µs | 1.58 µs | ss, -40 C | extracted core, runs/signoff/hostrim |
| OUT high during power-up | VIN 2 mV below the rising trip point, codes 0, 16, 24 and 31, 1 µs and 1 ms ramps, from VDD = 0.6 V on | 0 µs | 0 | 0 | all three | extracted core, runs/signoff/hostrim |
| Power-up above the trip point, wrong copies | VIN 2 mV above the rising trip point, codes 0 and 31: OUT rises once after bias and ends high | 0 | 0 | 0 | all three | extracted core, runs/signoff/hostrim |
| OUT high on a fast power-up | one channel, code 31, 1 µs ramp, VIN 2 mV below the rising trip point | 0 µs | 0 | 0 | all three | extracted core, runs/signoff/hostrim |
| OUT high over supply dips | dips of 50 µs to 0, 0.6, 1.0 and 1.2 V with 1 µs edges, VIN 2 mV below the rising trip point, codes 0, 16 and 31 | 0 µs | 0 | 0 | all three | extracted core, runs/signoff/hostrim |
| Dips after which OUT is not high again | VIN 2 mV above the rising trip point, from 40 µs after the supply returns | 0 | 0 | 0 | all three | extracted core, runs/signoff/hostrim |
| Supply monitor release | operating points down the supply, -40, 27 and 125 C | ≤ 1.55 V | 1.41 V at 27 C | 1.45 V; lowest 1.35 V | ss, -40 C; ss, 125 C | reference as schematic, runs/signoff/hostrim |
| Supply monitor release over mismatch | 20 samples at ss, -40 C, and at ff, 125 C | ≤ 1.55 V and ≥ 1.12 V | | 1.48 V (σ 10.8 mV) and 1.35 V (σ 11.0 mV) | ss, -40 C; ff, 125 C | reference as schematic, runs/signoff/hostrim |
| Phase margin of the VGS/R loop | loop broken at the follower's gate, double injection | ≥ 45° | 56.8° | 54.6° | ff, 125 C | reference as schematic, runs/signoff/hostrim |
| Channel from power-up, wrong decisions | VIN across both trip points | 0 | 0 | 0 | all three | extracted core, runs/signoff/hostrim |
| Test-mode search error | controller in d_cosim, against the best code | ≤ 1 LSB | 0 | 0 | all three | extracted core, runs/signoff/hostrim |
| Untrimmed offset sigma | mid-scale code, tt | ≤ 4 mV (stretch) | 1.01 mV over 20 samples; 1.12 mV over 200 (third release) | | tt only | extracted core, runs/signoff/hostrim and runs/mismatch |
| Propagation delay, stretch | VIN stepped with a 10 ns edge from 30 mV beyond the other trip point to 10 mV past this one, timed from VIN at the pin crossing the trip point to OUT at VDD/2, logic-gate load, each corner's own supply, -40 and 125 C | ≤ 150 ns (stretch) | 153 to 188 ns | 193 ns, missed | ss, -40 C | extracted core, runs/signoff/hostrim |
| Model trip point against the transistors | codes 0, 4, ..., 28 and 31 | ≤ 0.5 mV | 0.010 mV | 0.012 mV | ss | model against extracted core, runs/signoff/hostrim |
| Controller bench, failed checks | hostrim_tmc around the typical model, TCK 1 MHz | 0 | 0 | | one run | model, runs/signoff/hostrim |
| Controller reset test, unknown outputs | power-up and TM falling at every cycle | 0 | 0 | | one run | RTL, runs/signoff/hostrim |
| Controller routing and DRC violations | stock OpenROAD flow, sky130hd | 0 | 0 | | one run | flow, runs/signoff/hostrim |
| Controller setup and hold slack | slow and fast Liberty corners, 5 % derate, TCK 1 MHz | ≥ 0 ns | 9.28 ns and 0.14 ns | | one run | flow, runs/signoff/hostrim |

The trip-point error after trim holds for any offset that the trim removes from -15 to
+15 mV. Without mismatch it stays between -0.72 and +0.66 mV over that range at each corner
from -40 to 125 C (runs/trim_curve, curve below).
The supply shift was run at code 16 alone, and codes 0 and 31 were not run on its bench.
Toward those codes it is expected to be larger, because the LSB's change with the supply
adds to it there. In the same run the distance from code 16 to the nearer end code grows by
0.30 to 0.32 mV from 1.62 to 1.98 V at 27 C (trim range row, runs/signoff/hostrim).
The delay was run with this one input step and at each corner's own supply, and no other
step or supply was run on its bench. A larger step is expected to make it longer, as is a
higher supply at ss and -40 C. The source impedance adds its own delay before the pin, from
the 100 kOhm of the test fixture with the pin's capacitance. At the crossings
outside the locked corners the same bench reads up to 220 ns, at ff with res and cap high,
-40 C and 1.62 V (runs/crossings).
The stretch delay is missed at every corner and stands in signoff/pending. The supply
current includes the reference and one channel. The monitor's threshold comes from operating
points down the supply in 20 mV steps, halved to 0.16 mV (dc sweeps in 2.5 mV steps before
commit 8934ece). The logic rows ran on rtl/hostrim_model_tt.svh as written at commit 3ee1292.

The core of comparator and trim DAC covers 8559.4 µm² (signoff/hostrim_core.toml).

## Curves

`make curves` draws these from committed records only, with doc/plot_curves.py; `make
curve-data` records the hysteresis and delay data that the spec rows do not hold
(runs/curves). The trip-point, hysteresis and delay curves were recorded again on the
rebuilt reference at commits a069716 and d61d9e7. Every curve is of the extracted core without mismatch, except the trimmed
error, which is of the release run's mismatch samples.

![Trip point against code](curve_trip_code.png)

Rising trip point against trim code at the three corners, each at its own supply and
temperature: the model at all 32 codes and the
transistors at codes 0, 4, ..., 28 and 31, none of which supplied a model parameter
(runs/model, `make linearity`). The LSB is 1.058 mV at tt, 1.071 mV at ss, 1.061 mV at ff.

![Hysteresis against temperature](curve_hysteresis.png)

Hysteresis at tt and 1.8 V from -40 to 125 C at codes 0, 16 and 31 (runs/curves, `make
curve-data`). It stays between 13.96 and 14.96 mV; code 0 sits 0.1 to 0.3 mV above
codes 16 and 31 at every temperature.

![Delay against overdrive](curve_delay.png)

Delay of each edge against overdrive at the three corners, each at its own supply and
temperature, for codes 0, 16 and 31, with VIN stepped from 30 mV beyond the other trip point
and timed from VIN at the pin crossing the trip point to OUT at VDD/2. The typical model's
power law is dashed (runs/curves; rtl/hostrim_model_tt.svh). In this record, at 10 mV the slowest edge is the falling one at code 0 at ss,
192 ns, against the 300 ns limit; at 1 mV the same edge takes 911 ns. The model's law, fitted
at code 15 from 10 and 1 mV, follows code 16 at tt within 23 ns from 1 to 50 mV. It has no
term for the code, and the falling edge below 5 mV depends on it: at tt and 1 mV it takes
755 ns at code 0 and 351 ns at code 31, against the law's 499 ns.

![Trimmed trip error](curve_trim_error.png)

Trip point minus VREF after the trim at 27 C and 1.8 V, for each of the 20 mismatch samples
at each corner, temperature and supply of the trip_error row (runs/signoff/hostrim).

![Trimmed error across the trim range](curve_trim_range.png)

Trimmed error against the offset trimmed out, for tester targets from VREF - 15 mV to
VREF + 15 mV in 2.5 mV steps, trimmed at 27 C and measured at -40, 27 and 125 C, at each
corner at its own supply, without mismatch (runs/trim_curve, `make trim-curve`). It stays
between -0.72 and +0.66 mV. Most of it is the rounding of the code, so the curve zig-zags
with the target, and the spread between -40 and 125 C grows toward the low end of the
range, to 0.36 mV at -15 mV at ss.

![hostrim_core](hostrim_core.png)

The drawn core (`make core-png`), described in the README.

## Instantiation

hostrim_analog (ip/hostrim_analog.spice) holds the reference and one channel, with ports
VDD VSS VIN VREF D4 D3 D2 D1 D0 TM OUT. The controller hostrim_tmc (rtl/hostrim_tmc.sv)
takes TCK, TM, OUT and TRIM[4:0] and drives D[4:0] into hostrim_analog and TDO to the
tester pin. Route VIN and VREF as quiet analog nets, and keep OUT's load to one or two
logic gates.
