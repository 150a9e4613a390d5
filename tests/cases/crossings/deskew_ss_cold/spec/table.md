| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| per-bit clock delay range | at least 600 | 1300.5 | ps | ss_cold | 1300.5 | 1300.5 | met on the schematic |
| smallest delay step; never negative | at least 0 | -0.125 | ps | ss_cold | -0.125 | -0.125 | missed on the schematic |
