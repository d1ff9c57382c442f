# hostrim

hostrim is a trimmed continuous-time threshold comparator for the undervoltage and
power-good monitors of a power-management chip, in SKY130 at 1.8 V. It compares a monitored
voltage VIN with a 1.1 V reference VREF and drives a logic output OUT. A production tester
trims each part once, at 27 C and 1.8 V, through a test mode on the IP's own pins. After that
trim the rising trip point must stay within ±4 mV of VREF from -40 to 125 C and from 1.62 to
1.98 V.

The comparator is a two-stage open-loop Miller OTA without a compensation capacitor. Its
nfet_01v8 input pair is loaded by a low-threshold PMOS mirror. A 5-bit binary-weighted PMOS
current DAC injects code × I_lsb into one load branch (XA) against a fixed 16 × I_lsb in the
other (XB), which moves the trip point by about 1.05 mV a code. A switched current source
into XB gives about 15 mV of hysteresis while OUT is high and test mode is off. A
beta-multiplier reference with start-up biases everything. The DAC's reference current is
the difference current of a small replica of the input pair, so the LSB follows gm1 over
process and resistor spread. The replica is driven by a step taken from a divider on a
substrate PNP's emitter, whose base sits on a PTAT drop, with a PTAT current drawn from the
divider. VEB and the PTAT parts cancel their slopes, so the LSB stays within 2 % of its 27 C
value from -40 to 125 C and a large trim correction does not drift. The hysteresis branch
mixes a VGS/R current with the PTAT core current, both from res_high_po, so the hysteresis
stays flat over temperature. A gate capacitor on the VGS/R loop's high-impedance node makes
it the loop's dominant pole. A supply monitor in the reference, a low-threshold PMOS pair
that compares the beta multiplier's own gate line with its resistor's top, raises UVLO until
the multiplier's diode branch has headroom (below about 1.41 V at tt, 1.35 to 1.45 V over the
corners and -40 to 125 C). The output buffer holds OUT low while UVLO is high and until two DAC units,
instances of the DAC's own unit, outrun a copy of IBN, and then about 8 µs more, so OUT
follows VIN only once the trim is in force, after power-up and after every supply dip. The
reference draws about 5.2 µA and one channel with its bias taps about 15.4 µA at tt, so a
second channel on the same reference fits the specification's supply current.
The comparator was sized by a genetic search over its widths, lengths and bias current
(runs/sizing/record.md).

```
                   hostrim_analog
   +---------------------------------------------------------+
   |   hostrim_core (drawn)                                  |
   |   +---------------------------------------+             |
VIN -->|  M1   hostrim_comp   M2 <-- VREF      |             |
   |   |  XA <-- IA --+                        |             |
   |   |  XB <-- IB --+-- hostrim_dac <-- VBP, D[4:0] <----------+
   |   +---------------------------------------+             |   |
   |      XB <-- IH ----- hostrim_hyst <-- VBH, OUT, TM      |   |
   |      CO ----> hostrim_buf (hold until DAC) ----> OUT ---+---|--> OUT
   |      ^ IBN, VBP, UVLO                                   |   |
   |      hostrim_bias --> VBP, VBH, IBN, UVLO               |   |
   +---------------------------------------------------------+   |
                                                                 |
   TRIM[4:0], TM, TCK, OUT --> hostrim_tmc (SystemVerilog) --> D[4:0], TDO
```

## Drawn core

hostrim_core holds the comparator and the trim DAC in one cell of 8559.4 µm², drawn by
layout/hostrim_core.py, which takes every device size from the netlists in ip/. The input
pair is common-centroid (ABBA over BAAB) with dummies at both ends of each row, and the load
mirror is laid out the same way. M5, M7 and M8 stand side by side in one orientation. The
DAC's 31 switched and 16 held units form one array with dummy units at its edges, and each
bit's units have their centroid at the array's centre. XA and XB rise to the array in two
met4 trunks, symmetric about its centre, and run along it in met2 and met3 with no
neighbour in their own metal. signoff/hostrim_core.toml runs the kit's KLayout DRC deck,
Magic's full rules, LVS with netgen and a capacitance extraction, and all pass. With the
extracted core, XA carries 31.3 fF and XB 28.7 fF.

![hostrim_core](doc/hostrim_core.png)

The picture is made by `make core-png` (layout/plot_core.py) from the GDS. It shows the
wells, diffusion, poly and local interconnect, and of the metals only the two met4 trunks:
the DAC array with its bit inverters at the top, then the load mirror and second stage in
their n-well, the input pair, the tail and bias devices, and the IBN decoupling at the
bottom.

## Results

Every figure below comes from CI's sign-off run of signoff/hostrim.toml on a clean clone of
commit d61d9e7 (runs/signoff/hostrim), made with the extracted core in every bench and the
reference, hysteresis source and buffer as schematics. The schematic column repeats the
third release's run with the core's schematic in place of its layout
(runs/signoff/schematic_core) and has no figure for the later rows. The model row compares
the real-number model with the extracted channel. The worst value is over the three
corners (tt; ss, 1.62 V, -40 C; ff, 1.98 V, 125 C) and each row's own conditions and samples.

| Row | Limit | At tt | Worst, extracted core | Worst, schematic core (third release) | Status |
|---|---|---|---|---|---|
| Trip-point error after trim, 20 samples, -40 and 125 C, 1.62 and 1.98 V | ±4 mV | -0.56 to 0.60 mV | -0.58 to 0.60 mV | -1.12 to 0.74 mV | met |
| Trip-point error after trim against VREF ± 15 mV, -40 and 125 C, 1.62 and 1.98 V, the project's own row | ±4 mV | -0.35 to 0.45 mV | -0.44 to 0.48 mV | | met |
| LSB drift from its 27 C value at -40 and 125 C, the project's own row | ±2 % | -0.47 to 1.01 % | -0.83 to 1.01 % | | met |
| Trim range at 27 C, smaller side | ≥ 15 mV | 15.70 mV | 15.59 mV (ff, 1.62 V) | 15.39 mV | met |
| Largest trim step at 27 C | ≤ 1.2 mV | 1.08 mV | 1.10 mV (ss, 1.98 V) | 1.07 mV | met |
| Delay at 10 mV overdrive, VIN stepped from 30 mV beyond the other trip point, timed from VIN at the pin, each corner's own supply | ≤ 300 ns | 188 ns | 193 ns (ss, -40 C) | 141 ns | met |
| Hysteresis, codes 0, 16 and 31 | 10 to 20 mV | 14.0 to 14.7 mV | 13.4 to 15.6 mV | 13.4 to 15.6 mV | met |
| Trip-point shift from 1.62 to 1.98 V, code 16 (mid-scale) | ≤ 2 mV | 0.00 mV | 0.02 mV | 0.02 mV | met |
| Supply current | ≤ 40 µA | 20.6 µA | | 23.4 µA | met |
| Shared reference on its own supply, the project's own row | ≤ 7.0 µA | 5.21 µA | | | met |
| One channel with its bias taps, on its own supply, the project's own row | ≤ 15.5 µA | 15.35 µA | | | met |
| Test-mode search against the best code | ≤ 1 LSB | 0 | 0 | 1 | met |
| Channel from power-up, wrong decisions | 0 | 0 | 0 | 0 | met |
| Reference start-up after 90 % of the supply | ≤ 50 µs | 1.25 µs | 1.58 µs (ss) | 0.59 µs | met |
| Phase margin of the reference's VGS/R loop | ≥ 45° | 56.8° | 54.6° (ff) | | met |
| OUT high during power-up, VIN 2 mV below the trip point, codes 0, 16, 24 and 31, the project's own row | 0 | 0 | 0 | | met |
| Power-up with VIN 2 mV above the trip point, codes 0 and 31: copies without exactly one rise after bias, the project's own row | 0 | 0 | 0 | | met |
| OUT high during power-up, one channel at code 31 on a 1 µs ramp, VIN 2 mV below the trip point, the project's own row | 0 | 0 | 0 | | met |
| OUT high over supply dips to 0, 0.6, 1.0 and 1.2 V, VIN 2 mV below the trip point, codes 0, 16 and 31, the project's own row | 0 | 0 | 0 | | met |
| Dips after which OUT is not high again, VIN 2 mV above the trip point, the project's own row | 0 | 0 | 0 | | met |
| Supply above which the monitor releases the comparator, -40, 27 and 125 C, the project's own row | ≤ 1.55 V | 1.41 V (27 C) | 1.45 V (ss, -40 C) | | met |
| The same over 20 samples at ss and -40 C, the project's own row | ≤ 1.55 V | | 1.48 V (σ 10.8 mV) | | met |
| The same over 20 samples at ff and 125 C, the project's own row | ≥ 1.12 V | | 1.35 V (σ 11.0 mV) | | met |
| Model trip point against the transistors, codes 0, 4, ..., 28 and 31 | ≤ 0.5 mV | 0.010 mV | 0.012 mV (ss) | | met |
| Controller through the OpenROAD flow: violations, worst setup and hold slack (slow and fast, 5 % derate) | 0, ≥ 0 ns, ≥ 0 ns | 0, 9.28 ns, 0.14 ns | | | met |
| Controller bench around the model, and reset test | 0 failures, 0 unknown outputs | 0, 0 | | | met |
| Untrimmed offset sigma (stretch), 20 samples | ≤ 4 mV | 0.84 mV | | 0.88 mV | met |
| Trip-point error after trim, 20 samples and against VREF ± 15 mV (stretch) | ±1 mV | -0.56 to 0.60 mV | -0.58 to 0.60 mV | | met |
| Delay (stretch), the same step and timing point | ≤ 150 ns | 188 ns | 193 ns | 141 ns | missed |

The monitor's threshold comes from operating points down the supply in 20 mV steps, halved
to 0.16 mV. The trip-point resolution of the supply-shift bench is 0.02 mV. The flow and
the logic bench have no analog corner. The datasheet, [doc/datasheet.md](doc/datasheet.md),
holds the electrical table with the run behind each figure, notes under it on the supply
shift toward codes 0 and 31 and the delay at other input steps and supplies, neither run,
and the curves of trip point against code, hysteresis against
temperature, delay against overdrive and the trimmed error over the samples.

Two configurations of the project's own run beside the locked one. signoff/hostrim_core.toml
holds trim_step on the extracted core alone, and signoff/hostrim_crossings.toml holds
trim_range and trim_step at 27 C, the LSB drift at -40 and 125 C, and the monitor over 20
samples at -40 C, with the passives against the transistors, both in CI.

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| hostrim_core | Largest trim step | ≤ 1.2 mV | 1.10 mV | ss, 1.98 V |
| hostrim_crossings | Trim range, smaller side | ≥ 15 mV | 15.22 mV | ff, res and cap high, 1.62 V |
| hostrim_crossings | Largest trim step | ≤ 1.2 mV | 1.14 mV | ss, res and cap low, 1.98 V |
| hostrim_crossings | LSB drift from 27 C, -40 and 125 C | ±2 % | 1.69 % | ff, res and cap high, -40 C |
| hostrim_crossings | Monitor release over 20 samples, -40 C | ≤ 1.55 V | 1.528 V (σ 11.4 mV) | ss, res and cap low |

These come from the same CI run (runs/signoff/hostrim_core, runs/signoff/hostrim_crossings).
The crossings of the specification's ranges, the 200-sample mismatch runs and the
comparisons of DR1 and DR3 are recorded outside CI in runs/crossings/, runs/mismatch/,
runs/hyst_methods/ and runs/delay_search/, the model's linearity in runs/model/, the
curves' data in runs/curves/ and OUT after a change of TRIM in runs/glitch/.

## Commands

Two commands set up, build and check the project on a fresh machine. Both install the
Python packages of requirements.txt, compile the controller for d_cosim, type out the
generated netlists and draw the core first.

| Command | What it does |
|---|---|
| `make signoff` | The main job: `signoff run` on signoff/hostrim.toml, signoff/hostrim_core.toml and signoff/hostrim_crossings.toml, each whole. |
| `make check` | The tests: pytest on tests/, then the same sign-off runs. CI runs this. |

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make layout` | Writes build/layout/hostrim_core.gds. |
| `make core-png` | Redraws doc/hostrim_core.png from the GDS. |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, into runs/crossings/ (7018 s on five workers with CI running beside it). |
| `make mismatch` | 200 samples of the untrimmed offset and of the trim steps at tt, into runs/mismatch/. |
| `make hyst-methods` | Hysteresis and the trimmed trip point at ff_hot and 125 C by two methods, into runs/hyst_methods/. |
| `make delay-search` | The delay bench at ss_cold against the sizing search's delay, into runs/delay_search/. |
| `make linearity` | The model's 32 trip points with DNL and INL at each corner, beside the transistors' at nine codes, into runs/model/. |
| `make loop-kick` | Kicks the VGS/R loop at tt under the trapezoidal rule at 20 ps steps, with and without its compensation, into runs/loop_kick/. |
| `make curve-data` | Hysteresis at five temperatures and delay at six overdrives, codes 0, 16 and 31, into runs/curves/ (about 20 minutes on two workers). |
| `make glitch` | OUT after one-code changes of TRIM at mid-scale and at both ends, at the three corners, into runs/glitch/ (about 15 minutes on two workers). |
| `make curves` | Draws the datasheet's curves, doc/curve_*.png, from the committed records with doc/plot_curves.py, and the core's picture. |
| `make size` | Reruns the genetic search with its fixed seed (about 8 minutes on seven workers), and rewrites runs/sizing/ and ip/hostrim_comp_sizes.spice. |

The recorded search ran before the DAC reference and the hysteresis branch took their
present form. Neither acts in the search's test-mode runs, where the DAC is scaled to each
candidate and the hysteresis is off, but their currents are part of the supply current.
So `make size-check`, which reruns the chosen sizes, reports that figure moved.

The project needs these tools on the machine:
- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF
  PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys with read_slang, and
  OpenROAD with the stock flow in $FLOW_HOME.
- Magic, netgen and the kit's KLayout decks, which signoff calls for DRC, LVS and
  extraction.
- The sky130A kit under $PDK_ROOT.
- Python 3 with numpy, pytest, matplotlib and the klayout module (installed by the commands
  above; the layout targets use $PYTHON_EXE where it is set).

## Files

| Folder | Contents |
|---|---|
| ip/ | One hand-written SPICE subcircuit a block, and the levels above (hostrim_core, hostrim_channel, hostrim_analog). ip/hostrim_dac.spice is typed out by ip/hostrim_dac.py, and ip/hostrim_comp_sizes.spice by the sizing search. |
| layout/ | The core's layout script and the script of its picture. |
| rtl/ | hostrim_tmc, the test-mode controller (doc/tmc.md), and hostrim_model, the real-number model with its generated typical parameters. |
| flow/ | The controller's configuration, constraints and run script for the stock OpenROAD flow. |
| tb/ | ngspice testbenches, one per row family, the fixture that drives the IP as it is used, the model bench (tb/model.py), the stability bench (tb/stability.py), the logic bench (tb/logic/) and the record decks in tb/records/. |
| sizing/ | The genetic sizing tool, its comparator deck and the Pelgrom run. |
| signoff/ | The three sign-off configurations, the locked limits and the pending list. |
| tests/ | pytest tests, the controller's Icarus bench, and the planted faults. |
| runs/ | Recorded runs: sign-off, sizing search, Pelgrom run, step ceilings, crossings, mismatch, the DR1 and DR3 comparisons, the model's linearity, the curves' data, the VGS/R loop's kick response, the trim-change glitch, and the attempts at the open rows (runs/attempts/). |
| doc/ | The datasheet with its curves and their script, the design review table, the design failures met so far, the controller note and the core's picture. |
