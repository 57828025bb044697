| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated rail at which the reset is released, transfer plot | at least 1, at most 1.1 | 1.05 | V | tt | 1.05 | 1.05 | met on the schematic |
| Regulated rail at which the reset is asserted again, transfer plot | at least 0.9 | 0.98 | V | tt | 0.98 | 0.98 | met on the schematic |
