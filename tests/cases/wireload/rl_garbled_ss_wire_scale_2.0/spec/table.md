| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least differential return loss at the pads | at least 7 | 9.5 | dB | ss wire_scale=2.0 | 9.5 | 9.5 | met on the schematic |
