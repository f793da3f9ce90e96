| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, transient: gain of a 135 GHz tone after enable, typical | at least 10 | 18.774 | dB | tt | 18.774 | 18.774 | met on the schematic |
| Whole circuit, transient: gain of a 135 GHz tone after enable, every corner | at least 10 | 11.093 | dB | slow_hot | 11.093 | 25.623 | met on the schematic |
| S21, least from 125 to 145 GHz | at least 10 | 10.048 | dB | slow_hot | 10.048 | 23.628 | met on the schematic |
| S21, least from 125 to 145 GHz, 10 fixed-seed mismatch samples at each of its corners | at least 10 | 8.0973 | dB | slow_hot sample 2 | 8.0973 | 17.819 | missed on the schematic |
| 3 dB bandwidth of S21 | at least 20 | 28.707 | GHz | tt | 28.707 | 28.707 | met on the schematic |
| Rollett K, least from 1 to 300 GHz (must stay above 1) | at least 1 | 28.608 |  | fast_cold | 28.608 | 66.817 | met on the schematic |
| \|Delta\|, greatest from 1 to 300 GHz (must stay below 1) | at most 1 | 0.87795 |  | fast_hot | 0.81776 | 0.87795 | met on the schematic |
| S11, greatest from 125 to 145 GHz | at most -10 | -2.3502 | dB | fast_cold | -4.8883 | -2.3502 | missed on the schematic (stretch) |
| Output 1 dB compression point at 135 GHz | at least 0 | 0.50882 | dBm | slow_hot | 0.50882 | 6.5161 | met on the schematic |
| Output 1 dB compression point at 135 GHz, 5 fixed-seed mismatch samples at slow_hot | at least 0 | -0.61512 | dBm | slow_hot sample 4 | -0.61512 | 0.87325 | missed on the schematic |
| Peak collector-emitter voltage of the output stage at its 1 dB compression point, reported | no limit | 1.6725 | V | tt | 1.4189 | 1.9005 | measured on the schematic (stretch) |
| Power-added efficiency at saturation, 135 GHz | at least 5 | 5.1412 | % | slow_hot | 5.1412 | 12.351 | met on the schematic (stretch) |
| Largest change of S21 from 125 to 145 GHz across the RF rail, 1.1 to 1.3 V | at most 1 | 0.90557 | dB | slow_hot | 0.53299 | 0.90557 | met on the schematic |
| Relative RF-rail ripple over relative collector-current change, worst stage, 10 MHz | at least 20 | 22.988 | dB | fast_cold | 22.988 | 32.609 | met on the schematic |
| Time after enable until every stage's collector current stays within 5% of its settled value | at most 100 | 16.3 | ns | slow_cold | 11.6 | 16.3 | met on the schematic |
| Off-state current from both rails, reference current excluded, at 85 C | at most 2 | 0.0076351 | uA | fast_hot temp=85 vdd=1.3 vddio=3.6 | 7.7513e-05 | 0.0076351 | met on the schematic |
| DC power from both rails, with the reference current's power, enabled and idle | at most 60 | 43.27 | mW | tt | 43.27 | 43.27 | met on the schematic |
| Phase margin of the beta-helper bias mirror's feedback loop | at least 45 | 58.334 | deg | fast_cold | 58.334 | 97.495 | met on the schematic |
| Peak gain, model against the transistor amplifier with the output stage extracted | at most 1 | 0.153 | dB | fast_hot | 0.0029 | 0.153 | met on the schematic |
| Model: gain 100 ns after enable, against its settled gain | at most 1 | 0.0001 | dB | tt | 0.0001 | 0.0001 | met on the schematic |
| Whole chain, enabled, kicked at the six planes, VB and vccd: ring at 58-60 ns over ring at 38-40 ns, largest over the nodes above a 1 nV floor (under 1: the response dies) | at most 1 | 0.6371 |  | slow_hot | 0.177 | 0.6371 | met on the schematic |
