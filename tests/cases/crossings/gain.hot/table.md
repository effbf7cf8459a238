| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain_mv_fc | at least 70, at most 130 |  | mV/fC |  |  |  | not measured |
| peaking_ns | no limit |  | ns |  |  |  | not measured |
