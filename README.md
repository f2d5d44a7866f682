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

## Design notes

The first cut follows the plan with these differences, each found in simulation.

- The output match presents 47.4 to 47.8 ohm to the top collector with a 0.33 nH shunt coil,
  because the 27 mA stack shows about 106 fF at its top collector. The sense rppd is 5 ohm
  (84 by 1.346 um, 0.135 V at 27 mA), and the loop's reference is made of 18 segments of the
  same length. 7 ohm left PAE at slow_hot under 7 %, and 3.5 ohm put Q3 over 1.6 V at fast_cold.
- The Q1 bases show a negative input resistance near the carrier in high mode, so the
  interstage ends in a 20 ohm series rppd instead of a shunt damper. A shunt at b1 left the
  stack's output negative-resistance at fast_cold.
- The driver's gain is set by a 190 ohm base stopper, so that the loss sits ahead of the driver
  and the driver does not compress before the stack.
- The Q3 replica's base resistor is 90 times the resistance that Q3's base current sees (feed
  and tap), since a lift at the ladder foot reaches the Q3 tap as one third of itself. The Q2
  follower's feed is twice Q3's, so the Q2 tap's two-thirds lift cancels Q2's own drop.
- The wake pulse presets the follower gate to a replica of its settled level instead of
  shorting the ballast. pa_stack has no wake port, and a ballast short alone gained little in
  a trial because the upper ladder settles on its own time constant.
- The foot current source is a pmos copy from vdd. At the slow corners the foot sits within
  0.1 to 0.2 V of vdd, so the copy gives about 0.4 mA of its 0.9 mA there.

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


