| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| propagation delay at 10 mV overdrive, worse edge | at most 50 | 35.175 | ns | tt temp=125.0 vcm=0.0 vdd=3.6 | 24.433 | 35.175 | met on the schematic |
| hysteresis, upper minus lower trip point | at least 5, at most 20 | 4.2 | mV | ss temp=-40.0 vcm=0.8 vdd=2.2 | 4.2 | 13.065 | missed on the schematic |
| propagation delay at 5 mV overdrive, worse edge | at most 50 |  |  |  |  |  | not measured |
