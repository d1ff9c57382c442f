| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OUT high with VIN 5 mV below the rising trip point and VREF held at 1.1 V, from VDD = 0.6 V on, over a power-up and 50 us supply dips to 0, 0.6, 1.0 and 1.2 V | at most 0 | 0 | us | ff_hot code=16 | 0 | 0 | met on the schematic |
| Supply dips to 0, 0.6, 1.0 and 1.2 V after which OUT is not high from 40 us after the supply returns, with VIN 5 mV above the rising trip point | at most 0 | 0 |  | ff_hot code=16 | 0 | 0 | met on the schematic |
