| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vertical eye opening at the far-end pads | at least 40 | 41 | mVppd | tt wire_scale=2.0 | 41 | 41 | met |
| zero errors on PRBS7 at the far-end pads | at most 0 | 0 | bits | tt wire_scale=2.0 | 0 | 0 | met |
| far-end eye height with every wire load doubled | at least 40 | 39 | mVppd | tt wire_scale=2.0 | 39 | 39 | missed (stretch) |
