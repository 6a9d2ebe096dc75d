| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst even UI less odd UI after trim | at most 1 | 0.4 | ps | ss wire_scale=1.0 | 0.4 | 0.4 | met on the schematic |
