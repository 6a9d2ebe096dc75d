| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| vertical eye opening at the far-end pads | at least 40 |  | mVppd |  |  |  | not measured |
| zero errors on PRBS7 at the far-end pads | at most 0 |  | bits |  |  |  | not measured |
| far-end eye height with every wire load doubled | at least 40 |  | mVppd |  |  |  | not measured (stretch) |
