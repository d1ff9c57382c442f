# Test-mode controller

hostrim_tmc sits between the tester pins and the trim DAC. It contains the mux that
selects the code on D, a two-flop reset synchroniser on TM, a two-flop synchroniser on
OUT, the successive-approximation register and a shift register for TDO. TCK is the only
clock. TM low asserts the reset of every register asynchronously, and the release is
synchronised to TCK, so a search always starts at the same TCK edge after TM rises.

## Normal mode

While TM is low, D follows TRIM through the mux and TDO is 0. Both outputs are gated by
TM itself and are defined from power-up, before any TCK edge.

## Search

When TM rises, the reset is released on the second TCK edge. From the MSB down, each bit
is set on top of the bits found so far and held on D for W = 64 TCK cycles. At the end of
that window the synchronised OUT decides the bit. It is kept when OUT is high, because
VIN is then above the trip point of the trial code, and cleared otherwise.

The sample comes from the OUT synchroniser, which captures OUT two edges before the
decision. The comparator therefore gets W − 2 = 62 cycles to settle on each trial code,
and a level from the previous trial is never used. The rule for choosing W is in hostrim
architecture, section Modes.

After the last decision, D keeps the found code until TM falls. The code is shifted out
on TDO, MSB first, one bit a cycle, and TDO then returns to 0.

## Cycle table

Edge n is the nth rising TCK edge after TM rises. Cycle n runs from edge n to edge n + 1,
and the tester reads TDO on the falling TCK edge inside it. D is 0 from TM rising until
edge 3.

| Bit | Trial code on D from edge | OUT captured at edge | Bit decided at edge | TDO carries the bit in cycle |
|---|---|---|---|---|
| 4 | 3 | 65 | 67 | 323 |
| 3 | 67 | 129 | 131 | 324 |
| 2 | 131 | 193 | 195 | 325 |
| 1 | 195 | 257 | 259 | 326 |
| 0 | 259 | 321 | 323 | 327 |

For another W, bit k (4 to 0) is applied at edge 3 + W·(4 − k), OUT is captured at edge
1 + W·(5 − k), the bit is decided at edge 3 + W·(5 − k) and TDO carries it in cycle
3 + 5·W + 4 − k. TDO is 0 from cycle 328 on. A whole search with readout takes 328 µs at
1 MHz.

The count is exact when TM rises at least a setup time before edge 1. We raise TM on a
falling TCK edge for that reason. TM rising inside the setup window of edge 1 may move the
whole sequence by one cycle.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| TCK | input | 1 | Tester clock, 1 MHz at most |
| TM | input | 1 | High starts a search, low is normal mode with every register in reset |
| OUT | input | 1 | Comparator output, asynchronous to TCK |
| TRIM | input | 5 | Fuse code, offset binary with 16 at mid-scale |
| D | output | 5 | Trim code to hostrim_dac (TRIM in normal mode, the search register in test mode) |
| TDO | output | 1 | Found code, MSB first, in cycles 323 to 327 and 0 otherwise |

## Registers

| Register | Bits | Contents |
|---|---|---|
| tm_sync | 2 | Reset synchroniser, run = tm_sync[1] |
| out_sync | 2 | OUT synchroniser |
| state | 2 | START, SEARCH, READOUT |
| timer | log2 W | Cycle within the trial |
| mask | 5 | One-hot bit under trial |
| code | 5 | Trial code, then the found code |
| shift | 5 | TDO shift register, loaded at the last decision |

The parameter W sets the window. The testbench also passes at W = 4, 8 and 48.

## Timing notes

- TM and OUT are asynchronous. Each reaches only the first flop of its synchroniser, apart
  from the combinational paths from TM and TRIM to D and TDO.
- The reset is modelled by edges. In Icarus and in d_cosim the registers start unknown and
  are cleared by the first TCK rising edge seen with TM low, or by a falling TM. A bench
  must give at least one TCK edge with TM low before it raises TM, otherwise the search
  runs on unknown registers. In silicon the reset is level-sensitive and this does not
  arise.

## d_cosim link

The controller runs in ngspice through d_cosim with Icarus. It is compiled by

```
iverilog -g2012 -o hostrim_tmc.vvp rtl/hostrim_tmc.sv
```

and the model is `.model tmc d_cosim simulation="ivlng" sim_args=["./hostrim_tmc.vvp"]`.
ngspice lowers the case of that path, so the compiled file is placed (or linked) under a
lower-case name in the run folder. The instance lists the inputs and then the outputs in
declaration order, and a vector lands MSB first:

```
atmc [tck tm out trim4 trim3 trim2 trim1 trim0] [d4 d3 d2 d1 d0 tdo] tmc
```

adc_bridge drives the inputs and dac_bridge takes the outputs. The direct ports of
hostrim_tmc work as they are, so no wrapper is needed.

## Verification

`pytest tests/test_tmc.py` runs three checks.

- The Icarus testbench runs the controller against a behavioural comparator whose trip
  points rise with the code and bow at the ends. OUT is unknown for 61.9 µs after every
  change of D and again during the last two cycles of every trial, so a decision on a
  stale or late sample gives an unknown code. The bench covers both ends, levels exactly
  at the trip points of codes 0, 16 and 31, every code at half a step above its trip
  point, levels 0.05 LSB either side of a trip point, and a search aborted by TM. It
  checks D in every cycle, the TDO sequence, D = TRIM and TDO = 0 in normal mode, and
  that no output is unknown.
- A deck with no transistors runs one search in ngspice through d_cosim, with OUT from a
  B-source that compares a fixed level with the code on D. It prints the code in normal
  mode, the code on D after the search and the code read from TDO.
- Yosys (read_slang, synth) must find no latch.

| Check | Result |
|---|---|
| Icarus testbench | 286 passed, 0 failed |
| d_cosim, level 22.4 LSB | normal_code = 9, found_code = 22, tdo_code = 22, unknown_bits = 0 |
| d_cosim, levels 5.5, 0.5 and 31.6 LSB | found and TDO codes 5, 0 and 31 |
| Yosys | 28 flops, no latch |

The bench fails, as it should, on copies of the controller that decide one cycle early,
use one flop on OUT or on TM, invert the keep rule, shift ones into TDO or select D by
the synchronised reset instead of TM. It also fails when the comparator model is made
slower than W − 2 cycles.

Two more checks run in sign-off as the logic bench (tb/logic/run.sh, rows logic_bench and
logic_reset), with the real-number model of the channel (rtl/hostrim_model.sv with its
typical parameters) in place of the behavioural comparator.

- tb/logic/tb_logic.sv takes the model's trip points from the model itself and runs
  searches halfway between every pair of trip points, 0.1 and 0.25 mV either side of
  them, beyond both ends, with VIN moved just before and after each capture edge, with TM
  dropped and raised again in every phase, and normal mode with TRIM changing. It checks D
  and TDO in every cycle against the cycle table and the found code against the model's
  best code, and prints the failed checks.
- tb/logic/tb_reset.sv powers up with every register unknown and lets TM fall once in
  every cycle from 0 to 328. It prints how many times D or TDO was seen unknown.

The planted fault tmc_keep inverts the keep rule in a copy and must fail logic_bench.
