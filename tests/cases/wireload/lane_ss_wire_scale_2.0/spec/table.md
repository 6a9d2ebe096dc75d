| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vertical eye opening at the far-end pads | at least 40 |  | mVppd |  |  |  | not measured |
| zero errors on PRBS7 \| far-end pads | at most 0 | 1 | bits | ss wire_scale=2.0 | 1 | 1 | missed on the schematic |
| IBIS-AMI eye height against the transistor eye | at most 20 |  | % |  |  |  | not measured |
| far-end eye height with every wire load doubled | at least 40 |  | mVppd |  |  |  | not measured (stretch) |
