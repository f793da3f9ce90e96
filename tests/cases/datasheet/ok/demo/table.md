| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, least | at least 10 | 11.25 | dB | slow | 11.25 | 19.75 | met on the schematic |
| Leakage, greatest | at most 2 | 1.5 | uA | fast | 0.125 | 1.5 | met on the schematic |
| Gain, least, mismatch | at least 10 | 9.25 | dB | slow sample 2 | 9.25 | 12 | missed on the schematic |
| Peak voltage, reported | no limit | 1.5 | V | tt | 1.25 | 1.75 | measured on the schematic (stretch) |
| Model error \| peak | at most 1 |  | dB |  |  |  | not measured |
