| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim range at 27 C with the passives against the transistors: input offset moved from mid-scale to either end code, the smaller side | at least 15 | 15.91 | mV | ff_res_high temp=27 vdd=1.62 | 15.91 | 16.43 | met on the schematic |
| Trim step at 27 C with the passives against the transistors: the largest input-offset step between adjacent codes | at most 1.2 | 1.11 | mV | ss_res_low temp=27 vdd=1.98 | 1.07 | 1.11 | met on the schematic |
