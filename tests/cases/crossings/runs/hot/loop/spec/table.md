| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin | at least 45 | 47.25 | deg | hot iload=50u | 47.25 | 74.9 | met on the schematic |
