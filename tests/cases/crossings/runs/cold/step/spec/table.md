| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Undershoot | at most 150 | 106.2 | mV | cold | 106.2 | 106.2 | met on the schematic |
| Power good through steps | at least 1 | 0 |  | cold | 0 | 0 | missed on the schematic |
