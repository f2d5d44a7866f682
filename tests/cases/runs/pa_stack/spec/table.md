| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stack balance, extracted | at most 15 | 2.0344 | % | tt | 2.0344 | 2.0344 | met |