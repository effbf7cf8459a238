| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain_mv_fc | at least 70, at most 130 | 65.5 | mV/fC | cold | 65.5 | 71.2 | missed on the schematic |
| peaking_ns | no limit | 29.448 | ns | cold | 29.448 | 29.448 | measured on the schematic (stretch) |
