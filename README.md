# rhostack_radar_pa

rhostack_radar_pa is a 24.125 GHz power amplifier hard macro on IHP SG13G2 for an industrial
FMCW level and presence radar. A cascode npn13G2 driver feeds a three-high stack of npn13G2
devices whose upper bases carry stepped capacitors (C2 above C3), so the three collector-emitter
swings are equal and in phase and add at the top collector. A slow bias loop holds the stack's
average current at a multiple of iref, so up to P1dB the stack compresses on current and every
HBT stays at or below 1.6 V peak. The mode pin selects 27 mA (high) or 4.5 mA (low) of stack
current, and the enable pin powers the macro down between chirp bursts.

```
                        +------------------------- pa_ctrl <- en, mode
                        |                              |
                        |            iref ------> pa_bias ------------------+
                        |                    vbd1 vbd2 |  vb1  lad  foot    | vs (sense)
                        v                       |   |  v    v    v         |
 rfin -> pa_match_in -> pa_driver -> pa_match_inter -> pa_stack -> pa_match_out -> rfout
                                                                        ^
                                                            vdd -- sense rppd
```

## Blocks

| block | file | contents |
|---|---|---|
| pa_top | circuits/pa_top.sp | instances only |
| pa_ctrl | circuits/pa_ctrl.sp | sg13_hv enable decode, mode gated by en, wake one-shot |
| pa_bias | circuits/pa_bias.sp | iref copies, stack current loop, driver mirror reference, ladder header, foot current, power-down switches |
| pa_match_in | circuits/pa_match_in.sp | L-match from 50 ohm to the driver base |
| pa_driver | circuits/pa_driver.sp | cascode driver with rppd collector drop |
| pa_match_inter | circuits/pa_match_inter.sp | interstage coil, series cmim, shunt damping |
| pa_stack | circuits/pa_stack.sp | Q1 to Q3, C2 and C3, Q2 follower, ladder with Q3 base-current replica, Q1 ballast |
| pa_match_out | circuits/pa_match_out.sp | sense rppd, shunt coil, series cmim |
| pa_coil | circuits/pa_coil.sp | coil with Q = 15 at 24.125 GHz |

## Ports

| pin | level | notes |
|---|---|---|
| rfin | 50 ohm | DC blocked |
| rfout | 50 ohm load | DC blocked |
| vdd | 3.0 to 3.6 V | |
| gnd | 0 V | |
| en | CMOS to vdd | high = active, open = power-down |
| mode | CMOS to vdd | high = high-power range, ignored in power-down |
| iref | 100 uA into the pin | sunk to gnd in power-down |

pa_stack has one port more than the first plan: `foot`, the ladder foot, into which pa_bias
sources a mode-switched copy of iref (0.9 mA high, 0.15 mA low). The replica and the foot
junctions then stay at the stack's density in both modes.

## Results

The table below comes from the last whole `signoff run signoff/pa.toml`. Every figure is from
the schematic (no block is drawn yet), at the corner named.

No whole signoff run of the joined amplifier has finished yet, so no figure is quoted here.

Rows not yet met stand in `signoff/pending` with their last figure and reason, and CI prints
that list.

## Build and test

| command | what it does |
|---|---|
| `make` | runs the main bench, large_high at tt, and prints its figures |
| `make test` | runs the measurement tests (pytest), then `signoff run` whole on each configuration in signoff/ |

CI runs `.ci/run`, which installs the pinned Python packages of `requirements.txt` into its own
environment and calls `make test`. It passes when the tests pass and signoff ends in SIGNOFF
PASS or SIGNOFF OPEN, and it prints the time of the whole run.

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff run` prints is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.


