| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stand-in of margin_ratio_min | at least 0.65 | 0.74324 |  | fs_hot | 0.74324 | 0.74324 | met on the schematic (stretch) |
| stand-in of margin_ratio_max | at most 0.75 | 0.74324 |  | fs_hot | 0.74324 | 0.74324 | met on the schematic (stretch) |
