# Delay at ss_cold against the sizing search (DR3)

The delay bench, tb/delay.sp, was run at ss_cold (ss, 1.62 V, -40 C, res and cap high)
on the extracted hostrim_core, with the other blocks as schematics, and its delays at code 31 are set against those that the sizing search
recorded for the chosen candidate at ss_cold (runs/sizing/record.json), also at code 31.
The slower-edge line takes the bench's worst over codes 0, 16 and 31 against the slower of
the search's two edges. The decks differ as follows.

- The search runs in test mode with the hysteresis off, and the bench runs in normal mode,
  where the hysteresis current switches with OUT.
- The search steps VIN to 10 mV past the test-mode trip point from 30 mV before it, and
  the bench starts 30 mV beyond the other trip point, about 45 mV from the one measured.
- The search deck carries estimated wire loads on XA (18 fF) and XB (14 fF) and 5 fF
  on CO. The bench simulates the extracted core, whose own capacitances stand in
  their place, and the channel has 2 fF on CO.
- The search scales the DAC to each candidate and wires its own logic-gate load of the same
  sizes as the kit's inverter.

Three reruns of the search deck separate the change of the circuit since the search from
the difference of the decks. `python3 -m sizing.run --check` reruns the recorded sizes on
today's netlists, then on a copy of the deck without the XA and XB loads and with 2 fF on
CO, and then on a copy with the extracted core's totals on XA (31.3 fF) and XB (28.7 fF)
and 2 fF on CO. Delays are in ns. The 10 % is judged between the bench and the record,
and the last column sets the bench against the deck with the extracted loads.

The record was made by `make delay-search` on commit 8b4dd7b, with no uncommitted change to tracked files,
and this file was written from it by tb/records/collect.py.
The simulations took 85 s of wall time on one worker.

## Results

| Edge | Search, recorded | Delay bench | Search deck today | Search deck, no core loads | Search deck, extracted loads | Bench against record | Status | Bench against the deck with extracted loads |
|---|---|---|---|---|---|---|---|---|
| Code 31, rising | 83.2 | 106.0 | 83.1 | 68.2 | 88.1 | +27.5 % | outside 10 % | +20.4 % |
| Code 31, falling | 150.9 | 164.2 | 145.8 | 130.8 | 160.8 | +8.8 % | within 10 % | +2.1 % |
| Slower edge | 150.9 | 182.6 | 145.8 | 130.8 | 160.8 | +21.0 % | outside 10 % | +13.6 % |
