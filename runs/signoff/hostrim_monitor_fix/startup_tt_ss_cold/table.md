| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Self-biased reference start-up: time from the supply reaching 90 % to the reference current within 5 % of its final value, slower of a fast and a slow supply ramp | at most 50 | 0.66587 | us | ss_cold | 0.501 | 0.66587 | met on the schematic |
| OUT high with VIN 5 mV below the rising trip point, from VDD = 0.6 V on, summed over a 1 us and a 1 ms supply ramp | at most 0 | 0 | us | tt code=0 | 0 | 0 | met on the schematic |
| Copies powered up on a 1 us and a 1 ms ramp with VIN 5 mV above the rising trip point whose OUT does not rise exactly once, after the reference current reaches half its final value, and end high | at most 0 | 0 |  | tt code=0 | 0 | 0 | met on the schematic |
