| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Limiter loop phase margin | at least 45 | 83.936 | deg | sf_cold ishunt=1e-05 | 83.936 | 90.733 | met on the schematic |
| Limiter clamp voltage at 1 mA | at most 1.85 | 1.608 | V | sf_cold | 1.608 | 1.608 | met on the schematic |
