| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| steady differential swing with FFE off | at least 320 | 364.32 | mVppd | ss wire_scale=1.0 | 364.32 | 402.65 | met on the schematic |
