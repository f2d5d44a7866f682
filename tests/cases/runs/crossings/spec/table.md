| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain, high mode | at least 9 | 28.13 | dB | fast_hot_low | 28.13 | 33.91 | met on the schematic |