| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim range at 27 C with the passives against the transistors: input offset moved from mid-scale to either end code, the smaller side | at least 15 | 15.22 | mV | ff_res_high temp=27 vdd=1.62 | 15.22 | 16.85 | met on the schematic |
| Trim step at 27 C with the passives against the transistors: the largest input-offset step between adjacent codes | at most 1.2 | 1.135 | mV | ss_res_low temp=27 vdd=1.98 | 1.025 | 1.135 | met on the schematic |
| Mid-scale LSB at the row's temperature against its value at 27 C in the same deck, with the passives against the transistors | at least -2, at most 2 | 1.6929 | % | ff_res_high temp=-40 | -1.2701 | 1.6929 | met on the schematic |
| Supply above which the supply monitor releases the comparator, from a dc sweep at -40 C, over mismatch samples, with ss transistors and low passives | at most 1.55 | 1.5277 | V | ss_res_low temp=-40 sample 1 | 1.4854 | 1.5277 | met on the schematic |
