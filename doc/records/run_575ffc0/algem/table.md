| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, transient: gain of a 135 GHz tone after enable, typical | at least 10 | 18.761 | dB | tt | 18.761 | 18.761 | met on the schematic |
| Whole circuit, transient: gain of a 135 GHz tone after enable, every corner | at least 10 | 11.087 | dB | slow_hot | 11.087 | 25.504 | met on the schematic |
| S21, least from 125 to 145 GHz | at least 10 | 10.047 | dB | slow_hot | 10.047 | 23.598 | met on the schematic |
| S21, least from 125 to 145 GHz, 10 fixed-seed mismatch samples at each of its corners | at least 10 | 8.3439 | dB | slow_hot sample 2 | 8.3439 | 17.893 | missed on the schematic |
| 3 dB bandwidth of S21 | at least 20 | 28.688 | GHz | tt | 28.688 | 28.688 | met on the schematic |
| Rollett K, least from 1 to 300 GHz (must stay above 1) | at least 1 | 28.615 |  | fast_cold | 28.615 | 66.632 | met on the schematic |
| \|Delta\|, greatest from 1 to 300 GHz (must stay below 1) | at most 1 | 0.87806 |  | fast_hot | 0.81788 | 0.87806 | met on the schematic |
| S11, greatest from 125 to 145 GHz | at most -10 | -2.3503 | dB | fast_cold | -4.8882 | -2.3503 | missed on the schematic (stretch) |
| Output 1 dB compression point at 135 GHz | at least 0 | 0.49876 | dBm | slow_hot | 0.49876 | 6.1691 | met on the schematic |
| Output 1 dB compression point at 135 GHz, 5 fixed-seed mismatch samples at slow_hot | at least 0 | -0.23285 | dBm | slow_hot sample 4 | -0.23285 | 1.0481 | missed on the schematic |
| Peak collector-emitter voltage of the output stage at its 1 dB compression point, reported | no limit | 1.6713 | V | tt | 1.4188 | 1.8788 | measured on the schematic (stretch) |
| Power-added efficiency at saturation, 135 GHz | at least 5 | 5.1327 | % | slow_hot | 5.1327 | 12.356 | met on the schematic (stretch) |
| Largest change of S21 from 125 to 145 GHz across the RF rail, 1.1 to 1.3 V | at most 1 | 0.90578 | dB | slow_hot | 0.53282 | 0.90578 | met on the schematic |
| Relative RF-rail ripple over relative collector-current change, worst stage, 10 MHz | at least 20 | 23.776 | dB | fast_cold | 23.776 | 33.5 | met on the schematic |
| Time after enable until every stage's collector current stays within 5% of its settled value | at most 100 | 16.5 | ns | slow_cold | 11.8 | 16.5 | met on the schematic |
| Off-state current from both rails, reference current excluded, at 85 C | at most 2 | 0.0076353 | uA | fast_hot temp=85 vdd=1.3 vddio=3.6 | 7.7496e-05 | 0.0076353 | met on the schematic |
| DC power from both rails, with the reference current's power, enabled and idle | at most 60 | 43.27 | mW | tt | 43.27 | 43.27 | met on the schematic |
| Phase margin of the beta-helper bias mirror's feedback loop | at least 45 | 54.844 | deg | fast_cold | 54.844 | 98.058 | met on the schematic |
| Peak gain, model against the transistor amplifier with the output stage extracted | at most 1 | 0.1526 | dB | fast_hot | 0.0053 | 0.1526 | met on the schematic |
| Model: gain 100 ns after enable, against its settled gain | at most 1 | 0.0001 | dB | tt | 0.0001 | 0.0001 | met on the schematic |
| Whole chain, enabled, kicked at the six planes, VB and vccd: ring at 58-60 ns over ring at 38-40 ns, largest over the nodes above a 1 nV floor (under 1: the response dies) | at most 1 | 0.8173 |  | fast_cold | 0.162 | 0.8173 | met on the schematic |
