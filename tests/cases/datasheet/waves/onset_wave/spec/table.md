| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF onset at -6 dBm to vreg at 1.14 V, on transistors | at most 10 | 2.4 | us | tt iload=3e-06 pav_dbm=-6.0 | 2.4 | 2.4 | met on the schematic |
| RF onset at -6 dBm to reset release, on transistors | at most 10 | 2.2 | us | tt iload=3e-06 pav_dbm=-6.0 | 2.2 | 2.2 | met on the schematic |
