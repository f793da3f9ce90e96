| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, transient: gain of a 135 GHz tone after enable, typical | at least 10 | 18.871 | dB | tt | 18.871 | 18.871 | met on the schematic |
| Whole circuit, transient: gain of a 135 GHz tone after enable, every corner | at least 10 | 11.231 | dB | slow_hot | 11.231 | 25.64 | met on the schematic |
| S21, least from 125 to 145 GHz | at least 10 | 10.29 | dB | slow_hot | 10.29 | 23.781 | met on the schematic |
| S21, least from 125 to 145 GHz, 10 fixed-seed mismatch samples at each of its corners | at least 10 | 8.6281 | dB | slow_hot sample 2 | 8.6281 | 18.134 | missed on the schematic |
| 3 dB bandwidth of S21 | at least 20 | 29.241 | GHz | tt | 29.241 | 29.241 | met on the schematic |
| Rollett K, least from 1 to 300 GHz (must stay above 1) | at least 1 | 29.607 |  | fast_cold | 29.607 | 67.582 | met on the schematic |
| \|Delta\|, greatest from 1 to 300 GHz (must stay below 1) | at most 1 | 0.87775 |  | fast_hot | 0.81745 | 0.87775 | met on the schematic |
| S11, greatest from 125 to 145 GHz | at most -10 | -2.4018 | dB | fast_cold | -4.9425 | -2.4018 | missed on the schematic (stretch) |
| Output 1 dB compression point at 135 GHz | at least 0 | 0.50183 | dBm | slow_hot | 0.50183 | 6.1025 | met on the schematic |
| Output 1 dB compression point at 135 GHz, 5 fixed-seed mismatch samples at slow_hot | at least 0 | -0.24668 | dBm | slow_hot sample 4 | -0.24668 | 0.986 | missed on the schematic |
| Peak collector-emitter voltage of the output stage at its 1 dB compression point, reported | no limit | 1.6472 | V | tt | 1.4135 | 1.8621 | measured on the schematic (stretch) |
| Power-added efficiency at saturation, 135 GHz | at least 5 | 5.2401 | % | slow_hot | 5.2401 | 12.29 | met on the schematic (stretch) |
| Largest change of S21 from 125 to 145 GHz across the RF rail, 1.1 to 1.3 V | at most 1 | 0.89342 | dB | slow_hot | 0.52375 | 0.89342 | met on the schematic |
| Relative RF-rail ripple over relative collector-current change, worst stage, 10 MHz | at least 20 | 24.138 | dB | fast_cold | 24.138 | 33.485 | met on the schematic |
| Time after enable until every stage's collector current stays within 5% of its settled value | at most 100 | 16.6 | ns | slow_cold | 11.9 | 16.6 | met on the schematic |
| Off-state current from both rails, reference current excluded, at 85 C | at most 2 | 0.0076626 | uA | fast_hot temp=85 vdd=1.3 vddio=3.6 | 7.6724e-05 | 0.0076626 | met on the schematic |
| DC power from both rails, with the reference current's power, enabled and idle | at most 60 | 42.573 | mW | tt | 42.573 | 42.573 | met on the schematic |
| Phase margin of the beta-helper bias mirror's feedback loop | at least 45 | 54.804 | deg | fast_cold | 54.804 | 97.685 | met on the schematic |
| Peak gain, model against the transistor amplifier with the output stage extracted | at most 1 | 0.1439 | dB | fast_hot | 0.0124 | 0.1439 | met on the schematic |
| Model: gain 100 ns after enable, against its settled gain | at most 1 | 0.0001 | dB | tt | 0.0001 | 0.0001 | met on the schematic |
| Whole chain, enabled, kicked at the six planes, VB and vccd: ring at 58-60 ns over ring at 38-40 ns, largest over the nodes above a 1 nV floor (under 1: the response dies) | at most 1 | 0.6187 |  | slow_cold | 0.2418 | 0.6187 | met on the schematic |
