# hostrim

hostrim is a trimmed continuous-time threshold comparator for the undervoltage and
power-good monitors of a power-management chip, in SKY130 at 1.8 V. It compares a monitored
voltage VIN with a 1.1 V reference VREF and drives a logic output OUT. A production tester
trims each part once, at 27 C and 1.8 V, through a test mode on the IP's own pins. After that
trim the rising trip point must stay within ±4 mV of VREF from -40 to 125 C and from 1.62 to
1.98 V.

The comparator is a two-stage open-loop Miller OTA without a compensation capacitor. Its
nfet_01v8 input pair is loaded by a low-threshold PMOS mirror. A 5-bit binary-weighted PMOS
current DAC injects code × I_lsb into one load branch against a fixed 16 × I_lsb in the
other, which moves the trip point by about 1.05 mV a code. A switched current source into the
same node gives about 15 mV of hysteresis while OUT is high and test mode is off. A
beta-multiplier reference with start-up biases everything. Its hysteresis branch mixes a
VGS/R current with the PTAT core current, both from res_high_po, so the hysteresis stays flat
over temperature. The comparator was sized by a genetic search over its widths, lengths and
bias current (runs/sizing/record.md).

```
                   hostrim_analog
   +---------------------------------------------------------+
   |                                                         |
VIN --> M1   hostrim_comp   M2 <-- VREF                      |
   |    XA <-- IA --+                                        |
   |    XB <-- IB --+-- hostrim_dac <-- VBP, D[4:0] <------------+
   |    XB <-- IH ----- hostrim_hyst <-- VBH, OUT, TM        |   |
   |    CO ----> hostrim_buf ----> OUT ----------------------+---|--> OUT
   |    ^ IBN                                                |   |
   |    hostrim_bias --> VBP, VBH, IBN                       |   |
   +---------------------------------------------------------+   |
                                                                 |
   TRIM[4:0], TM, TCK, OUT --> hostrim_tmc (SystemVerilog) --> D[4:0], TDO
```

## Results

Every figure below comes from the recorded sign-off run in runs/signoff/ (`signoff run
signoff/hostrim.toml`, which ended SIGNOFF OPEN). All are simulated on the schematic, with
junction areas and estimated wire loads, and none comes from an extracted layout or from the
model, neither of which exists yet. The worst value is over the three corners (tt; ss, 1.62 V,
-40 C; ff, 1.98 V, 125 C) and each row's own conditions and samples.

| Row | Limit | At tt | Worst | Status |
|---|---|---|---|---|
| Trip-point error after trim, 20 samples, -40 and 125 C, 1.62 and 1.98 V | ±4 mV | -0.54 to 0.90 mV | -0.82 to 0.90 mV | met |
| Trim range at 27 C, smaller side | ≥ 15 mV | 16.23 mV | 16.23 mV | met |
| Largest trim step at 27 C | ≤ 1.2 mV | 1.11 mV | 1.11 mV | met |
| Delay at 10 mV overdrive | ≤ 300 ns | 162 ns | 165 ns (ss, -40 C) | met |
| Hysteresis, codes 0, 16 and 31 | 10 to 20 mV | 14.2 to 14.6 mV | 13.4 to 15.4 mV | met |
| Trip-point shift from 1.62 to 1.98 V | ≤ 2 mV | 0.00 mV | 0.02 mV | met |
| Supply current | ≤ 40 µA | 19.6 µA | | met |
| Test-mode search against the best code | ≤ 1 LSB | 0 | 0 | met |
| Channel from power-up, wrong decisions | 0 | 0 | 0 | met |
| Reference start-up after 90 % of the supply | ≤ 50 µs | 0.41 µs | 0.57 µs | met |
| Model trip point against the transistors | ≤ 0.5 mV | | | not built |
| Controller bench, reset test and flow | 0 failures, no negative slack | | | not built |
| Untrimmed offset sigma (stretch), 20 samples | ≤ 4 mV | 0.83 mV | | met |
| Delay (stretch) | ≤ 150 ns | 162 ns | 165 ns | missed |

The trip-point resolution of the supply-shift bench is 0.02 mV.

## Commands

Two commands set up, build and check the project on a fresh machine. Both install the
Python packages of requirements.txt, compile the controller for d_cosim and type out the
generated netlists first.

| Command | What it does |
|---|---|
| `make signoff` | The main job: the whole sign-off run, `signoff run signoff/hostrim.toml`. |
| `make check` | The tests: pytest on tests/, then the whole sign-off run. CI runs this. |

`make size` reruns the genetic search with its fixed seed (about 8 minutes on seven
workers). It rewrites runs/sizing/ and ip/hostrim_comp_sizes.spice. The recorded search ran
before the DAC reference's length and the hysteresis branch were last tuned. Neither acts in
the search's test-mode runs, where the DAC is scaled to each candidate and the hysteresis
is off, but the hysteresis branch's current is part of the supply current. So
`make size-check`, which reruns the chosen sizes, reports that figure moved.

The project needs these tools on the machine:
- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF
  PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Yosys with read_slang.
- The sky130A kit under $PDK_ROOT.
- Python 3 with numpy and pytest (installed by the commands above).

## Files

| Folder | Contents |
|---|---|
| ip/ | One hand-written SPICE subcircuit a block, and the levels above (hostrim_channel, hostrim_analog). ip/hostrim_dac.spice is typed out by ip/hostrim_dac.py, and ip/hostrim_comp_sizes.spice by the sizing search. |
| rtl/ | hostrim_tmc, the test-mode controller (doc/tmc.md). |
| tb/ | ngspice testbenches, one per row family, and the fixture that drives the IP as it is used. |
| sizing/ | The genetic sizing tool, its comparator deck and the Pelgrom run. |
| signoff/ | The sign-off configuration, the locked limits and the pending list. |
| tests/ | pytest tests, the controller's Icarus bench, and the planted faults. |
| runs/ | Recorded runs: the sizing search, the Pelgrom run and the attempts at unmet rows. |
| doc/ | The design review table, the design failures met so far and the controller note. |
