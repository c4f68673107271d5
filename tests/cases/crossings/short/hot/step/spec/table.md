| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Undershoot | at most 150 | 120 | mV | hot | 120 | 120 | met on the schematic |
