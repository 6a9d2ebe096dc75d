| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least differential return loss at the pads | at least 7 | 9.892 | dB | tt wire_scale=2.0 | 9.892 | 9.892 | met on the schematic |
