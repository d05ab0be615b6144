| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole macro trips and releases, every corner | at least 1 | 1 | flag | tt | 1 | 1 | met |
| Rising trip, RSEL=0 | at least 117, at most 133 | 121.6 | C | fast | 121.6 | 128.3 | met |
| Rising trip, RSEL=1 | at least 137, at most 153 | 150.1 | C | slow_highv | 143.2 | 150.1 | met |
| Hysteresis, RSEL=0 | at least 10, at most 25 | 18.2 | C | fast | 17.5 | 18.2 | met |
| Hysteresis, RSEL=1 | at least 10, at most 25 | 18.4 | C | fast | 17 | 18.4 | met |
| Mismatch sigma of the rising trip, RSEL=0 | at most 2 |  | C |  |  |  | not measured |
| Mismatch sigma of the rising trip, RSEL=1 | at most 2 | 0.84 | C | tt, sigma of 30 samples | 0.84 | 0.84 | met |
| Glitches on TSD_N from a supply step | at most 0 | 0 | count | tt | 0 | 0 | met |
| Supply current at 27 C and 3.3 V | at most 20 | 16.5 | uA | tt | 16.5 | 16.5 | met |
| TSD_N valid after a supply ramp | at most 20 | 9.3 | us | slow temp=165 | 0 | 9.3 | met |
| TSD_N valid after EN rises | at most 20 | 11.6 | us | slow temp=165 | 0 | 11.6 | met |
| Bias core within 2 % of its running current | at most 20 | 7.9 | us | slow temp=-40 | 0.5 | 7.9 | met |
| Model against transistors, rising trip | at most 2 |  | C |  |  |  | not measured |
| Rising trip, RSEL=0, within 5 C | at least 120, at most 130 | 121.6 | C | fast | 121.6 | 128.3 | met (stretch) |
| Supply current with EN low at 27 C and 3.3 V | at most 0.1 | 4.1e-05 | uA | tt | 4.1e-05 | 4.1e-05 | met |
| Largest move of a rising trip or a hysteresis with 2 pF and 1 uA on TSD_N | at most 0.2 | 0.1 | C | fast_lowv | 0 | 0.1 | no value at slow_highv |
| Rising trip, RSEL=0, leakage doubled | at least 117, at most 133 | 122.9 | C | fast | 122.9 | 124.4 | met |
| Rising trip, RSEL=1, leakage doubled | at least 137, at most 153 | 142.6 | C | fast | 142.6 | 143.6 | met |
| Rising trip, RSEL=0, leakage four times | at least 117, at most 133 | 121.4 | C | fast | 121.4 | 122.9 | met |
| Rising trip, RSEL=1, leakage four times | at least 137, at most 153 | 139.4 | C | fast | 139.4 | 139.9 | met |
