| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clTAP, VDD to VSS | at most 10 | 31 | pA | slow_1p08V_125C | 12.5 | 31 | missed |
| lowest dynamic node over a 50 ns evaluate phase | at least 5 |  | % of VDD |  |  |  | not measured |
| clTIE, lower of HI and VDD less LO \| with 1 uA on each output | at least 95 | 99.582 | % of VDD | slow_1p08V_125C cload=4f | 99.582 | 99.777 | met |
| droop_dpos | no limit | 12.1 | % of VDD | typ_1p20V_25C | 12.1 | 14.3 | met (stretch) |
