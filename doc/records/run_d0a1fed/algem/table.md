| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, transient: gain of a 135 GHz tone after enable, typical | at least 10 | 18.245 | dB | tt | 18.245 | 18.245 | met on the schematic |
| Whole circuit, transient: gain of a 135 GHz tone after enable, every corner | at least 10 | 10.459 | dB | slow_hot | 10.459 | 25.02 | met on the schematic |
| S21, least from 125 to 145 GHz | at least 10 | 10.246 | dB | slow_hot | 10.246 | 25.204 | met on the schematic |
| S21, least from 125 to 145 GHz, 10 fixed-seed mismatch samples at each of its corners | at least 10 | 8.6498 | dB | slow_hot sample 2 | 8.6498 | 19.368 | missed on the schematic |
| 3 dB bandwidth of S21 | at least 20 | 36.724 | GHz | tt | 36.724 | 36.724 | met on the schematic |
| Rollett K, least from 1 to 300 GHz (must stay above 1) | at least 1 | 56.788 |  | fast_cold | 56.788 | 131.26 | met on the schematic |
| \|Delta\|, greatest from 1 to 300 GHz (must stay below 1) | at most 1 | 0.88091 |  | fast_hot | 0.82158 | 0.88091 | met on the schematic |
| S11, greatest from 125 to 145 GHz | at most -10 | -2.5127 | dB | fast_cold | -6.4988 | -2.5127 | missed on the schematic (stretch) |
| Output 1 dB compression point at 135 GHz | at least 0 | -2.0224 | dBm | slow_hot | -2.0224 | 4.0241 | missed on the schematic |
| Output 1 dB compression point at 135 GHz, 5 fixed-seed mismatch samples at slow_hot | at least 0 | -2.7619 | dBm | slow_hot sample 4 | -2.7619 | -1.0945 | missed on the schematic |
| Peak collector-emitter voltage of the output stage at its 1 dB compression point, reported | no limit | 1.5254 | V | tt | 1.3209 | 1.7302 | measured on the schematic (stretch) |
| Power-added efficiency at saturation, 135 GHz | at least 5 | 4.5984 | % | slow_hot | 4.5984 | 14.77 | missed on the schematic (stretch) |
| Largest change of S21 from 125 to 145 GHz across the RF rail, 1.1 to 1.3 V | at most 1 | 0.75263 | dB | slow_hot | 0.48316 | 0.75263 | met on the schematic |
| Relative RF-rail ripple over relative collector-current change, worst stage, 10 MHz | at least 20 | 23.107 | dB | fast_cold | 23.107 | 28.75 | met on the schematic |
| Time after enable until every stage's collector current stays within 5% of its settled value | at most 100 | 20.1 | ns | slow_cold | 14.1 | 20.1 | met on the schematic |
| Off-state current from both rails, reference current excluded, at 85 C | at most 2 | 0.0041857 | uA | fast_hot temp=85 vdd=1.3 vddio=3.0 | 0.00013423 | 0.0041857 | met on the schematic |
| DC power from both rails, with the reference current's power, enabled and idle | at most 60 | 29.572 | mW | tt | 29.572 | 29.572 | met on the schematic |
| Phase margin of the beta-helper bias mirror's feedback loop | at least 45 | 58.522 | deg | fast_cold | 58.522 | 95.763 | met on the schematic |
| Peak gain, model against the transistor amplifier with the output stage extracted | at most 1 | 0.0836 | dB | fast_hot | 0.0333 | 0.0836 | met on the schematic |
| Model: gain 100 ns after enable, against its settled gain | at most 1 | 0.0001 | dB | tt | 0.0001 | 0.0001 | met on the schematic |
| Whole chain, enabled, kicked at the six planes, VB and vccd: ring at 58-60 ns over ring at 38-40 ns, largest over the nodes above a 1 nV floor (under 1: the response dies) | at most 1 | 0.7788 |  | fast_hot | 0.0502 | 0.7788 | met on the schematic |
