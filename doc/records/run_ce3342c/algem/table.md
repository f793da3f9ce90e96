| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, transient: gain of a 135 GHz tone after enable, typical | at least 10 | 19.143 | dB | tt | 19.143 | 19.143 | met on the schematic |
| Whole circuit, transient: gain of a 135 GHz tone after enable, every corner | at least 10 | 11.333 | dB | slow_hot | 11.333 | 26.136 | met on the schematic |
| S21, least from 125 to 145 GHz | at least 10 | 10.111 | dB | slow_hot | 10.111 | 24.78 | met on the schematic |
| S21, least from 125 to 145 GHz, 10 fixed-seed mismatch samples at each of its corners | at least 10 | 8.4413 | dB | slow_hot sample 6 | 8.4413 | 18.446 | missed on the schematic |
| 3 dB bandwidth of S21 | at least 20 | 30.755 | GHz | tt | 30.755 | 30.755 | met on the schematic |
| Rollett K, least from 1 to 300 GHz (must stay above 1) | at least 1 | 18.059 |  | fast_cold | 18.059 | 38.855 | met on the schematic |
| \|Delta\|, greatest from 1 to 300 GHz (must stay below 1) | at most 1 | 0.87513 |  | fast_hot | 0.81725 | 0.87513 | met on the schematic |
| S11, greatest from 125 to 145 GHz | at most -10 | -2.2933 | dB | fast_cold | -5.2856 | -2.2933 | missed on the schematic (stretch) |
| Output 1 dB compression point at 135 GHz | at least 0 | 0.53805 | dBm | slow_hot | 0.53805 | 6.6715 | met on the schematic |
| Output 1 dB compression point at 135 GHz, 5 fixed-seed mismatch samples at slow_hot | at least 0 | 0.45748 | dBm | slow_hot sample 5 | 0.45748 | 0.97016 | met on the schematic |
| Peak collector-emitter voltage of the output stage at its 1 dB compression point, reported | no limit | 1.6868 | V | tt | 1.4266 | 1.9231 | measured on the schematic (stretch) |
| Power-added efficiency at saturation, 135 GHz | at least 5 | 5.219 | % | slow_hot | 5.219 | 12.426 | met on the schematic (stretch) |
| Largest change of S21 from 125 to 145 GHz across the RF rail, 1.1 to 1.3 V | at most 1 | 0.91641 | dB | slow_hot | 0.54401 | 0.91641 | met on the schematic |
| Relative RF-rail ripple over relative collector-current change, worst stage, 10 MHz | at least 20 | 21.364 | dB | fast_cold | 21.364 | 38.016 | met on the schematic |
| Time after enable until every stage's collector current stays within 5% of its settled value | at most 100 | 11.3 | ns | slow_cold | 8.1 | 11.3 | met on the schematic |
| Off-state current from both rails, reference current excluded, at 85 C | at most 2 | 0.0076649 | uA | fast_hot temp=85 vdd=1.3 vddio=3.6 | 7.7655e-05 | 0.0076649 | met on the schematic |
| DC power from both rails, with the reference current's power, enabled and idle | at most 60 | 43.268 | mW | tt | 43.268 | 43.268 | met on the schematic |
| Phase margin of the beta-helper bias mirror's feedback loop | at least 45 | 60.448 | deg | fast_cold | 60.448 | 95.109 | met on the schematic |
| Peak gain, model against the transistor amplifier with the output stage extracted | at most 1 | 0.1147 | dB | slow_cold | 0.0088 | 0.1147 | met on the schematic |
| Model: gain 100 ns after enable, against its settled gain | at most 1 | 0.0001 | dB | tt | 0.0001 | 0.0001 | met on the schematic |
| Whole chain, enabled, kicked at the six planes, VB and vccd: ring at 58-60 ns over ring at 38-40 ns, largest over the nodes above a 1 nV floor (under 1: the response dies) | at most 1 | 0.7039 |  | fast_cold | 0.1171 | 0.7039 | met on the schematic |
| ripple_rejection_db's bench at fast_cold with VDDIO 3.0 V and VCC 1.1 and 1.3 V, worst stage, 10 MHz | at least 20 | 21.033 | dB | fast_cold vdd=1.3 vddio=3.0 | 21.033 | 24.219 | met on the schematic |
