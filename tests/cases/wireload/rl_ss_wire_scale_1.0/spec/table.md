| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least differential return loss at the pads | at least 7 | 10.036 | dB | ss wire_scale=1.0 | 10.036 | 10.036 | met on the schematic |
