| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst even UI less odd UI after trim | at most 1 | 1.3 | ps | ss wire_scale=2.0 | 1.3 | 1.3 | missed on the schematic |
