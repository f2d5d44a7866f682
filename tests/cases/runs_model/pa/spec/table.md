| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain, high mode | at least 9 | 18.95 | dB | slow_hot | 18.95 | 27.7 | met on the schematic |
| small-signal gain, low mode | at least 6 | 12.5 | dB | slow_hot | 12.5 | 20 | met on the schematic |
| output P1dB, high mode | at least 8 | 8.56 | dBm | slow_hot | 8.56 | 10.75 | met on the schematic |
| highest peak Vce of any HBT up to P1dB, high mode | at most 1.6 | 1.403 | V | tt | 1.26 | 1.403 | met on the schematic |
| output P1dB, high mode, every mismatch sample | at least 8 | 10.62 | dBm | tt sample 2 | 10.62 | 10.99 | met on the schematic |
| wake-up, high mode | at most 100 | 60.75 | ns | slow_hot | 32.52 | 60.75 | met on the schematic |
| wake-up, low mode | at most 100 | 39.81 | ns | tt | 36 | 39.81 | met on the schematic |
| supply current, high mode | at most 40 | 33.44 | mA | tt | 33.44 | 33.44 | met on the schematic |
| supply current, low mode | at most 12 | 10.29 | mA | tt | 10.29 | 10.29 | met on the schematic |
| burst gain, high mode | at least 9 | 26.26 | dB | tt | 26.26 | 26.26 | met on the schematic |
| burst gain, high mode | at least 9 | 17.64 | dB | slow_hot | 17.64 | 26.26 | met on the schematic |
| power-down current | at most 2 | 0.0297 | uA | slow_hot | 0.0297 | 0.0297 | met on the schematic |
| power-down current, mode open | at most 2 | 0.02946 | uA | slow_hot | 0.02946 | 0.02946 | met on the schematic |
| model P1dB against the transistor P1dB | at most 1 | 0.920191 | dB | tt | 0.0061137 | 0.920191 | met on the schematic |