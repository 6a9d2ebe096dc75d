| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| steady differential swing with FFE off | at least 320 | 402.88 | mVppd | ss wire_scale=2.0 | 330.5 | 402.88 | met on the schematic |
