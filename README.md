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

RESULTS_TABLE

## Commands

Two commands set up, build and check the project on a fresh machine. Both install the
Python packages of requirements.txt, compile the controller for d_cosim and type out the
generated netlists first.

| Command | What it does |
|---|---|
| `make signoff` | The main job: the whole sign-off run, `signoff run signoff/hostrim.toml`. |
| `make check` | The tests: pytest on tests/, then the whole sign-off run. CI runs this. |

`make size` reruns the genetic search with its fixed seed (about 12 minutes on five
workers). It rewrites runs/sizing/ and ip/hostrim_comp_sizes.spice.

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
