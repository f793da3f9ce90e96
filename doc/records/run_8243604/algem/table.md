| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, transient: gain of a 135 GHz tone after enable, typical | at least 10 | 19.145 | dB | tt | 19.145 | 19.145 | met on the schematic |
| Whole circuit, transient: gain of a 135 GHz tone after enable, every corner | at least 10 | 11.335 | dB | slow_hot | 11.335 | 26.137 | met on the schematic |
| S21, least from 125 to 145 GHz | at least 10 | 10.112 | dB | slow_hot | 10.112 | 24.781 | met on the schematic |
| S21, least from 125 to 145 GHz, 10 fixed-seed mismatch samples at each of its corners | at least 10 | 8.4431 | dB | slow_hot sample 6 | 8.4431 | 18.447 | missed on the schematic |
| 3 dB bandwidth of S21 | at least 20 | 30.756 | GHz | tt | 30.756 | 30.756 | met on the schematic |
| Rollett K, least from 1 to 300 GHz (must stay above 1) | at least 1 | 18.066 |  | fast_cold | 18.066 | 38.867 | met on the schematic |
| \|Delta\|, greatest from 1 to 300 GHz (must stay below 1) | at most 1 | 0.87513 |  | fast_hot | 0.81725 | 0.87513 | met on the schematic |
| S11, greatest from 125 to 145 GHz | at most -10 | -2.2933 | dB | fast_cold | -5.2855 | -2.2933 | missed on the schematic (stretch) |
| Output 1 dB compression point at 135 GHz | at least 0 | 0.51524 | dBm | slow_hot | 0.51524 | 6.6677 | met on the schematic |
| Output 1 dB compression point at 135 GHz, 5 fixed-seed mismatch samples at slow_hot | at least 0 | 0.44786 | dBm | slow_hot sample 5 | 0.44786 | 0.97707 | met on the schematic |
| Peak collector-emitter voltage of the output stage at its 1 dB compression point, reported | no limit | 1.6866 | V | tt | 1.4255 | 1.9232 | measured on the schematic (stretch) |
| Power-added efficiency at saturation, 135 GHz | at least 5 | 5.2158 | % | slow_hot | 5.2158 | 12.424 | met on the schematic (stretch) |
| Largest change of S21 from 125 to 145 GHz across the RF rail, 1.1 to 1.3 V | at most 1 | 0.9164 | dB | slow_hot | 0.544 | 0.9164 | met on the schematic |
| Relative RF-rail ripple over relative collector-current change, worst stage, 10 MHz | at least 20 | 21.362 | dB | fast_cold | 21.362 | 38.037 | met on the schematic |
| Time after enable until every stage's collector current stays within 5% of its settled value | at most 100 | 11.2 | ns | slow_cold | 8 | 11.2 | met on the schematic |
| Off-state current from both rails, reference current excluded, at 85 C | at most 2 | 0.0076649 | uA | fast_hot temp=85 vdd=1.3 vddio=3.6 | 7.7648e-05 | 0.0076649 | met on the schematic |
| DC power from both rails, with the reference current's power, enabled and idle | at most 60 | 43.268 | mW | tt | 43.268 | 43.268 | met on the schematic |
| Phase margin of the beta-helper bias mirror's feedback loop | at least 45 | 60.535 | deg | fast_cold | 60.535 | 95.168 | met on the schematic |
| Peak gain, model against the transistor amplifier with the output stage extracted | at most 1 | 0.1146 | dB | slow_cold | 0.0088 | 0.1146 | met on the schematic |
| Model: gain 100 ns after enable, against its settled gain | at most 1 | 0.0001 | dB | tt | 0.0001 | 0.0001 | met on the schematic |
| Whole chain, enabled, kicked at the six planes, VB and vccd: ring at 58-60 ns over ring at 38-40 ns, largest over the nodes above a 1 nV floor (under 1: the response dies) | at most 1 | 0.7066 |  | fast_cold | 0.1169 | 0.7066 | met on the schematic |
| ripple_rejection_db's bench at fast_cold with VDDIO 3.0 V and VCC 1.1 and 1.3 V, worst stage, 10 MHz | at least 20 | 21.03 | dB | fast_cold vdd=1.3 vddio=3.0 | 21.03 | 24.216 | met on the schematic |
