| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rising trip-point error after one trim at 27 C and 1.8 V, measured at -40 and 125 C, 1.62 and 1.98 V | at least -4, at most 4 | 0.6 | mV | tt temp=125 vdd=1.62 sample 6 | -0.58 | 0.6 | met on the schematic |
| Trim range at 27 C: input offset moved from mid-scale to either end code, the smaller side | at least 15 | 15.59 | mV | ff_hot temp=27 vdd=1.62 | 15.59 | 16.21 | met on the schematic |
| Trim step at 27 C: the largest input-offset step between adjacent codes | at most 1.2 | 1.095 | mV | ss_cold temp=27 vdd=1.98 | 1.045 | 1.095 | met on the schematic |
| Propagation delay at 10 mV overdrive into a logic-gate load, the slower of rising and falling | at most 300 | 192.68 | ns | ss_cold temp=-40 | 150.71 | 192.68 | met on the schematic |
| Hysteresis: rising minus falling trip point | at least 10, at most 20 | 13.42 | mV | ss_cold temp=125 | 13.42 | 15.58 | met on the schematic |
| Trip-point shift as the supply moves from 1.62 to 1.98 V at one trim code, magnitude | at most 2 | 0.02 | mV | ss_cold temp=125 | 0 | 0.02 | met on the schematic |
| Supply current, idle, the larger of output high and output low | at most 40 | 20.557 | uA | tt | 20.557 | 20.557 | met on the schematic |
| Test-mode search with the controller in d_cosim: distance of its code from the best code, worst over the applied thresholds | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Trip point of the real-number model against the transistors, worst over trim codes, magnitude | at most 0.5 | 0.012 | mV | ss_cold | 0.007 | 0.012 | met on the schematic |
| The whole channel, powered up from a supply ramp, follows its input across both trip points: wrong output decisions | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The whole channel, powered up from a supply ramp, follows its input across both trip points: wrong output decisions | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of each negative-feedback loop in the IP, the smallest, from a small-signal loop-gain analysis of the loop in place with its real loads | at least 45 | 54.59 | deg | ff_hot | 54.59 | 60.96 | met on the schematic |
| Self-biased reference start-up: time from the supply reaching 90 % to the reference current within 5 % of its final value, slower of a fast and a slow supply ramp | at most 50 | 1.578 | us | ss_cold | 1.028 | 1.578 | met on the schematic |
| Self-checking bench of the test-mode controller around the channel's model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test of the test-mode controller in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Test-mode controller through the kit's stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Test-mode controller, worst setup slack over the slow and fast corners with a 5 % derate | at least 0 | 9.28 | ns | tt | 9.28 | 9.28 | met |
| Test-mode controller, worst hold slack over the slow and fast corners with a 5 % derate | at least 0 | 0.14 | ns | tt | 0.14 | 0.14 | met |
| Untrimmed input offset, sigma over mismatch samples at mid-scale code | at most 4 | 0.84099 | mV | tt, sigma of 20 samples | 0.84099 | 0.84099 | met on the schematic (stretch) |
| Propagation delay at 10 mV overdrive, stretch | at most 150 | 192.68 | ns | ss_cold temp=-40 | 150.71 | 192.68 | missed on the schematic (stretch) |
| OUT high with VIN 2 mV below the rising trip point, from VDD = 0.6 V on, summed over a 1 us and a 1 ms supply ramp, at codes 0, 24 and 31 | at most 0 | 0 | us | tt code=0 | 0 | 0 | met on the schematic |
| OUT high with VIN 2 mV below the rising trip point, from VDD = 0.6 V on, summed over a 1 us and a 1 ms supply ramp, at code 16 | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| Copies powered up on a 1 us and a 1 ms ramp with VIN 2 mV above the rising trip point whose OUT does not rise exactly once, after the reference current reaches half its final value, and end high | at most 0 | 0 |  | tt code=0 | 0 | 0 | met on the schematic |
| OUT high with VIN 2 mV below the rising trip point and VREF held at 1.1 V, from VDD = 0.6 V on, over a power-up and 50 us supply dips to 0, 0.6, 1.0 and 1.2 V | at most 0 | 0 | us | tt code=0 | 0 | 0 | met on the schematic |
| Supply dips to 0, 0.6, 1.0 and 1.2 V after which OUT is not high from 40 us after the supply returns, with VIN 2 mV above the rising trip point | at most 0 | 0 |  | tt code=0 | 0 | 0 | met on the schematic |
| OUT high with VIN 2 mV below the rising trip point, one channel at code 31, from VDD = 0.6 V on, on a 1 us supply ramp past the hold's release | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| Supply above which the supply monitor releases the comparator, from a dc sweep, at -40, 27 and 125 C; 70 mV below the specification's lowest supply for the monitor's own mismatch | at most 1.55 | 1.4538 | V | ss_cold temp=-40 | 1.3548 | 1.4538 | met on the schematic |
| Supply above which the supply monitor releases the comparator, from a dc sweep at -40 C, over mismatch samples | at most 1.55 | 1.4754 | V | ss_cold temp=-40 sample 1 | 1.4363 | 1.4754 | met on the schematic |
| Supply above which the supply monitor releases the comparator, from a dc sweep at 125 C, over mismatch samples | at least 1.12 | 1.346 | V | ff_hot temp=125 sample 10 | 1.346 | 1.389 | met on the schematic |
| Current of the shared reference on its own supply, the channel's taps (IBN output, VBP diode, VBH diode) not counted, the larger of OUT low and OUT high at code 16 | at most 7 | 5.2074 | uA | tt | 5.2074 | 5.2074 | met on the schematic |
| Current of one channel on its own supply with its taps in the reference, the larger of OUT low and OUT high at code 16 | at most 15.5 | 15.35 | uA | tt | 15.35 | 15.35 | met on the schematic |
| Rising trip-point error after one trim at 27 C and 1.8 V against a tester target 15 mV either side of VREF, measured at -40 and 125 C, 1.62 and 1.98 V | at least -4, at most 4 | 0.48 | mV | ff_hot target=-15 temp=125 vdd=1.62 | -0.44 | 0.48 | met on the schematic |
| Rising trip-point error after trim over the mismatch samples, stretch | at least -1, at most 1 | 0.6 | mV | tt temp=125 vdd=1.62 sample 6 | -0.58 | 0.6 | met on the schematic (stretch) |
| Rising trip-point error after trim against a tester target 15 mV either side of VREF, stretch | at least -1, at most 1 | 0.48 | mV | ff_hot target=-15 temp=125 vdd=1.62 | -0.44 | 0.48 | met on the schematic (stretch) |
| Mid-scale LSB at the row's temperature against its value at 27 C in the same deck | at least -2, at most 2 | 1.0058 | % | tt temp=-40 | -0.82788 | 1.0058 | met on the schematic |
