| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core bias ready | at most 20 | 15.82 | us | slow | 11.68 | 15.82 | met |
