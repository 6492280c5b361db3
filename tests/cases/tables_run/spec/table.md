| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the sketch | at least 45 | 45.25 | dB | ss_cold | 45.25 | 52 | met on the schematic |
| CMRR of the sketch, worst of 2 | at least 50 | 58.25 | dB | tt sample 2 | 58.25 | 61.5 | met on the schematic |
| Pass word of the sketch | at least 3, at most 3 |  | code |  |  |  | not measured |
