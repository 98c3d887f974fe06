| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output at 0.6 V in and 5 uA, typical | at least 2 | 2.2363 | V | tt vdd=0.6 | 2.2363 | 2.2363 | met on the schematic |
| output ripple peak to peak at 5 uA, every corner | at most 30 | 31.5 | mV | slow_cold | 14.7 | 31.5 | missed on the schematic |
| 0 V to 90% of final output at 0.55 V in, every corner | at most 20 | 19.5 | us | slow_cold vdd=0.55 | 9 | 19.5 | met on the schematic |
| model output against the transistor pump at 0.6 V in and 5 uA | at most 60 |  | mV |  |  |  | not measured |
