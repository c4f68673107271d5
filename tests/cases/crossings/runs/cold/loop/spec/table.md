| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin | at least 45 | 44.9 | deg | cold iload=50u | 44.9 | 80.5 | missed on the schematic |
