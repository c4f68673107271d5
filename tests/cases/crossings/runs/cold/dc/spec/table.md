| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output without mismatch | no limit | 1.1751 | V | cold iload=50u | 1.1751 | 1.2 | measured on the schematic (stretch) |
