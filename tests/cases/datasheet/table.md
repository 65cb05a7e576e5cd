| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrated jitter (model estimate) | at most 8 | 2.415 | ps | ss_hot | 2.0017 | 2.415 | met on the schematic |
| Duty cycle (ring and buffer bench) | at least 47, at most 53 | 47.5 | % | ss_hot | 47.5 | 49.5 | met |
