| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| propagation delay at 10 mV overdrive, worse edge | at most 50 | 48.4 | ns | ss_cold temp=125 vcm=0.0 vdd=2.2 | 32.628 | 48.4 | met on the schematic |
| fastest propagation delay at 10 mV overdrive over the same points (denominator of the spread) | at least 0 | 32.628 | ns | ff_hot temp=-40 vcm=0.0 vdd=3.6 | 32.628 | 48.4 | met on the schematic (stretch) |
| propagation delay at 5 mV overdrive, worse edge | at most 50 | 65.583 | ns | ss_cold temp=125 vcm=0.8 vdd=2.2 | 43.531 | 65.583 | missed on the schematic (stretch) |
| hysteresis, upper minus lower trip point | at least 5, at most 20 | 8.73 | mV | ff_hot temp=-40 vcm=0.0 vdd=2.2 | 8.73 | 15.17 | met on the schematic |
| untrimmed input offset sigma | at most 3 | 2.2217 | mV | ff_hot, sigma of 30 samples | 1.8906 | 2.2217 | met on the schematic |
| untrimmed input offset sigma, typical corner | at most 1.5 | 2.0438 | mV | tt, sigma of 30 samples | 2.0438 | 2.0438 | missed on the schematic (stretch) |
| preamp tail current change from 2.2 to 3.6 V | at most 2 | 0.45827 | % | ff_hot vcm=0.0 | 0.40173 | 0.45827 | met on the schematic |
| preamp input-referred noise, 1 kHz to 10 MHz, estimated from .noise | at most 250 | 184.35 | uV | ss_cold temp=125 vcm=0.0 | 103.89 | 184.35 | met on the schematic |
| supply current, worse output state, typical, 3.3 V, 27 C | at most 120 | 51.674 | uA | tt | 51.674 | 51.674 | met on the schematic |
| model against transistors, delay at 10 mV overdrive | at most 15 |  | % |  |  |  | not measured |
| hysteresis of each mismatch sample, typical corner | at least 5, at most 20 | 8.6 | mV | tt sample 7 | 8.6 | 13.13 | met on the schematic |
| untrimmed input offset sigma at both common-mode and temperature ends | at most 3 | 2.2209 | mV | tt temp=125 vcm=0.0, sigma of 30 samples | 1.8804 | 2.2209 | met on the schematic |
| hysteresis of each mismatch sample at both common-mode and temperature ends | at least 5, at most 20 | 6.445 | mV | tt temp=-40 vcm=0.8 sample 7 | 6.445 | 16.3 | met on the schematic |
| mean input offset of the mismatch samples, typical corner | at least -1, at most 1 | -0.52933 | mV | tt, mean of 30 samples | -0.52933 | -0.52933 | met on the schematic |
| current from vdd and into ibias with en low, the reference connected | at most 1000 | 7.3 | nA | ff_hot | 7.3 | 7.3 | met |
| time from en falling to out below a tenth of vdd | at most 100 | 6.7 | ns | ss_cold | 6.7 | 6.7 | met |
| time from en rising, out of the off state with the reference connected, to a valid high out 10 mV past the upper trip point | at most 5 | 2.1 | us | ff_hot | 2.1 | 2.1 | met |
| edges of out that the input does not call for, en stepped both ways with the input 2 mV either side of the band's centre in both output states and 10 mV past each trip point | at most 0 | 0.0 |  | tt | 0.0 | 0.0 | met |
| wrong edges of out across en steps, ss, 125 C, 2.2 V | at most 0 | 0.0 |  | ss_cold temp=125 | 0.0 | 0.0 | met |
| wrong edges of out across en steps, ff, -40 C, 3.6 V | at most 0 | 0.0 |  | ff_hot temp=-40 | 0.0 | 0.0 | met |
| trip points' shift from code 0 to code +63 | at least 9.88 | 11.3 | mV | ff_hot | 11.3 | 11.3 | met |
| trip points' shift from code 0 to code -63 | at least 9.88 | 11.3 | mV | ff_hot | 11.3 | 11.3 | met |
| largest step of the trip points between neighbouring codes | at most 0.344 | 0.23 | mV | ss_cold | 0.23 | 0.23 | met |
| least step of the trip points between neighbouring codes, so the trip point rises with the code | at least 0 | 0.16 | mV | ff_hot | 0.16 | 0.16 | met |
| step at 125 C over the step at -40 C, the corner's own supply | at least 1.044, at most 1.236 | 1.144 |  | ff_hot | 1.144 | 1.144 | met |
| sigma of the trimmed offset at -40 C and 2.2 V | at most 0.5 | 0.15 | mV | tt, sigma of 30 samples | 0.15 | 0.15 | met |
| sigma of the trimmed offset at -40 C and 3.6 V | at most 0.5 | 0.13 | mV | tt, sigma of 30 samples | 0.13 | 0.13 | met |
| sigma of the trimmed offset at 125 C and 2.2 V | at most 0.5 | 0.12 | mV | tt, sigma of 30 samples | 0.12 | 0.12 | met |
| sigma of the trimmed offset at 125 C and 3.6 V | at most 0.5 | 0.11 | mV | tt, sigma of 30 samples | 0.11 | 0.11 | met |
