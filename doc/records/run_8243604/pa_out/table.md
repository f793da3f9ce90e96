| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pa_out alone, extracted: time after its enable inputs switch until stage 3's collector current stays within 5% of its settled value | at most 100 | 9.6 | ns | slow_cold | 6.1 | 9.6 | met |
