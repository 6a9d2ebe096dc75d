| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vertical eye opening at the far-end pads | at least 40 | 38.2 | mVppd | tt wire_scale=2.0 | 38.2 | 38.2 | missed |
| zero errors on PRBS7 at the far-end pads | at most 0 | 0 | bits | tt wire_scale=2.0 | 0 | 0 | met |
| far-end eye height with every wire load doubled | at least 40 | 38.2 | mVppd | tt wire_scale=2.0 | 38.2 | 38.2 | missed (stretch) |
