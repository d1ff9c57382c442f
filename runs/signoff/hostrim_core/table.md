| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim step at 27 C on the extracted core: the largest input-offset step between adjacent codes | at most 1.2 | 1.09 | mV | tt temp=27 vdd=1.98 | 1.05 | 1.09 | met |
