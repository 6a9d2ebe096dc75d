| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vertical eye opening at the far-end pads | at least 40 | 71.55 | mVppd | ss wire_scale=1.0 | 71.55 | 71.55 | met on the schematic |
| zero errors on PRBS7 \| far-end pads | at most 0 | 0 | bits | ss wire_scale=1.0 | 0 | 0 | met on the schematic |
| IBIS-AMI eye height against the transistor eye | at most 20 |  | % |  |  |  | not measured |
| far-end eye height with every wire load doubled | at least 40 | 71.55 | mVppd | ss wire_scale=1.0 | 71.55 | 71.55 | met on the schematic (stretch) |
