| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated rail at which the reset is released, untrimmed | at least 1, at most 1.1 | 1.0553 | V | ss_cold | 1.0432 | 1.0553 | met on the schematic |
| Lowest vreg after a 3 uA load step from no load | at least 1.14 | 1.1281 | V | ff_hot vdd=1.3 | 1.1281 | 1.137 | missed on the schematic |
| Model raw rail against transistors at -6 dBm and 3 uA | at most 5 |  | % |  |  |  | not measured |
