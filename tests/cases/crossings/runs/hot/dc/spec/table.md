| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output without mismatch | no limit | 1.2251 | V | hot iload=5m | 1.1974 | 1.2251 | measured on the schematic (stretch) |
