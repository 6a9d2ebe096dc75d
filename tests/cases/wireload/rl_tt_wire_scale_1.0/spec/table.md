| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least differential return loss at the pads | at least 7 | 10.078 | dB | tt wire_scale=1.0 | 10.078 | 10.078 | met on the schematic |
