| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| propagation delay at 10 mV overdrive, worse edge | at most 50 | 35.175 | ns | met on the schematic |
