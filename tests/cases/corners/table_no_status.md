| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| propagation delay at 10 mV overdrive, worse edge | at most 50 | 35.175 | ns | tt |
