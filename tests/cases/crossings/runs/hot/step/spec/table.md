| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Undershoot | at most 150 | 152.8 | mV | hot | 152.8 | 152.8 | missed on the schematic |
| Power good through steps | at least 1 | 1 |  | hot | 1 | 1 | met on the schematic |
| Settled error at tt | at most 24 |  | mV |  |  |  | not measured |
