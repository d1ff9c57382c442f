| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim step at 27 C on the extracted core: the largest input-offset step between adjacent codes | at most 1.2 | 1.11 | mV | ss_cold temp=27 vdd=1.8 | 1.07 | 1.11 | met |
