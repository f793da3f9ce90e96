| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 125 to 145 GHz, passives fast against slow transistors at 85 C and the low supplies | at least 10 | 9.5093 | dB | x_rc_fast_dev_slow_hot | 9.5093 | 9.5093 | missed on the schematic |
| Ripple rejection, worst stage, 10 MHz, passives slow against fast transistors at -20 C, VCC 1.3 V | at least 20 | 23.324 | dB | x_rc_slow_dev_fast_cold vddio=3.0 | 23.324 | 23.663 | met on the schematic |
