| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output, both ends | at least 1.176, at most 1.224 | 1.179 | V | tt iload=5m, 3sigma of 30 samples | 1.179 | 1.216 | met on the schematic |
| Phase margin | at least 45 | 68.2 | deg | fast iload=50u | 68.2 | 88.2 | met on the schematic |
| Undershoot | at most 150 | 122.4 | mV | fast | 83.0 | 122.4 | met on the schematic |
| Quiescent current | at most 60 | 48.0 | uA | tt | 48.0 | 48.0 | met on the schematic |
| Offset-mode error | at most 1 |  | mV |  |  |  | not measured |
| Model against transistors | at most 20 |  | % |  |  |  | not measured |
| Rejection at 1 MHz | at least 20 | 19.4 | dB | fast | 19.4 | 21.7 | missed on the schematic (stretch) |
| Power good through steps | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
