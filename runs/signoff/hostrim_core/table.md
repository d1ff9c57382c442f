| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim step at 27 C on the extracted core: the largest input-offset step between adjacent codes | at most 1.2 | 1.095 | mV | ss_cold temp=27 vdd=1.98 | 1.045 | 1.095 | met |
