| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output 1 dB compression point at 135 GHz, 20 fixed-seed mismatch samples at slow_hot | at least 0 | -0.31775 | dBm | slow_hot sample 15 | -0.31775 | 1.3063 | missed on the schematic |
