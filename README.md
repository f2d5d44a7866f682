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
| pa_match_inter | circuits/pa_match_inter.sp | interstage coil, series cmim, series damper to the Q1 bases |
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

The design follows the plan with these differences, each found in simulation.

- The output match presents 47.4 to 47.8 ohm to the top collector with a 0.33 nH shunt coil,
  because the 27 mA stack shows about 106 fF at its top collector. The sense rppd is 5 ohm
  (84 by 1.346 um, 0.135 V at 27 mA), and the loop's reference is made of 18 segments of the
  same length. 7 ohm cost PAE at slow_hot, and 3.5 ohm raised the peaks at 3.6 V.
- The upper bases reach their capacitors through 5 ohm, not 40. The base current of an upper
  device is mostly capacitive at 24 GHz, so 40 ohm put its base voltage in quadrature with the
  collector current and made Q2 and Q3 lag Q1 by 47 to 57 degrees. With 5 ohm the three swings
  stay within about 15 degrees of each other at every corner.
- Each device's share of the swing moves with tf across the corners, so C2 and C3 cannot make
  the amplitudes equal everywhere. They are set on the extracted core for the least worst peak
  (see Drawn core), and the ladder's taps sit at 0.27 and 0.59 of its span above the foot, not
  at the thirds. The span is 0.9 V at fast_hot and under 0.2 V at the slow corners, so the taps
  move DC from Q1 and Q2 to Q3 at 3.6 V, where the peaks are set, and leave 3.0 V nearly alone.
- At slow_hot the stack compressed on the drive of the Q1 bases, not on the balance. The series
  damper at b1 went from 20 to 5 ohm once the upper-base dampers were gone (the Q1 bases then
  show positive resistance at the carrier), and the Q2 and Q3 feeds from 300 to 100 ohm. On the
  schematic P1dB at slow_hot rose from 8.56 to 9.62 dBm and PAE from 7.20 to 9.31 %.
- The driver's gain is set by a 190 ohm base stopper, so that the loss sits ahead of the driver
  and the driver does not compress before the stack.
- The Q3 replica's base resistor is 90 times the resistance that Q3's base current saw (feed
  and tap), since a lift at the ladder foot reaches the Q3 tap as one third of itself.
- The wake pulse presets the follower gate to a replica of its settled level instead of
  shorting the ballast. pa_stack has no wake port, and a ballast short alone gained little in
  a trial because the upper ladder settles on its own time constant.
- The foot current source is a pmos copy from vdd. At the slow corners the foot sits within
  0.2 to 0.3 V of vdd, so the copy gives about 0.4 mA of its 0.9 mA there. The rows hold, and
  the item stays open in `signoff/pending`.
- Wide MOS are drawn as 5 or 10 um fingers with their junction areas, and every enabled bench
  starts its operating point from typical node voltages (benches/operating_point.inc), since
  Newton from zero drives the kit's HBT self-heating to a NaN temperature.

## Drawn core

![pa_stack layout](doc/plots/pa_stack_layout.png)

pa_stack is drawn by `layout/pa_stack.py` from the kit's PCells (`make layout` writes
build/gds/pa_stack.gds, `make layout-plot` the picture above). The script reads every size
from circuits/pa_stack.sp by instance name, so a new value needs no layout edit. It stops on a
device that the floorplan has no place for, and on a stack device wired other than the
floorplan expects.

| part | how it is drawn |
|---|---|
| Q1, Q2, Q3 | three Nx = 10 devices a level, in one column from Q1 up. Each level's collector sheet (Metal1, then Metal2, 70 um wide) runs over the next level's base bus straight onto its emitter strips, so every device has the same wiring and the 27 mA crosses 0.4 mA per um of Metal2 |
| ballast | one horizontal segment under each Q1, from the b1 bus down to the vb1 bus |
| C2, C3 | right of their bases. The top plate reaches the base bus through a TopMetal1 tab, and the bottom plate leaves through its damper to a Metal2 ground spine that joins the Q1 emitter sheet |
| Q2 and Q3 feeds | beside the cap tabs, so the route to the ladder carries the far side of each feed |
| follower, ladder, replica, foot diodes, tap cap | one row right of the spine, each pin on a Metal3 stub to a Metal4 track of its net |
| long resistors | equal series segments of at most 20 um (the 157 um lift resistor is 8 of 19.63 um) |

The core is 218.4 by 38.6 um (8,418 um2). In the clean-clone CI run of commit 9926db8 it had no DRC error, LVS matched, and the layout fault (a dropped TopVia1 under the C2 and C3 tabs) was caught by LVS.

Every bench of signoff/pa.toml and signoff/crossings.toml simulates the extracted pa_stack
(capacitance only), with the other blocks from their schematics. signoff's own tables call
those rows "on the schematic", since the other blocks stay schematic. The run folders' netlists
show which core was used (cells.spice begins "pa_stack, extracted by Magic"), and `make
results` and `make datasheet` mark each figure by that line.

signoff/pa_stack.toml runs one bench, `stack`: the whole amplifier in high mode with the
extracted core, at tt, slow_hot and fast_cold. Its first level is -39 dBm. Coarse 3 dB steps
run until the gain has fallen 0.5 dB, then 0.5 dB steps start 1 dB below a P1dB input predicted
from the last two coarse levels and stop one level past 1 dB of compression.

The stack bench's figures at each corner are in doc/datasheet.md once a whole run has made it.

## Results

The table below predates the drawn core and the changes above. It is rewritten by `make results` from a whole run of signoff/pa.toml.

<!-- results begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain at 24.125 GHz, high mode | at least 9 | 18.954 | dB | slow_hot | 18.954 | 35.692 | met on the schematic |
| small-signal gain at 24.125 GHz, low mode | at least 6 | 11.124 | dB | slow_hot | 11.124 | 27.611 | met on the schematic |
| least Rollett K from 1 to 60 GHz, high mode | at least 1 | 19.095 |  | fast_cold | 19.095 | 93.806 | met on the schematic |
| largest \|delta\| from 1 to 60 GHz, high mode | at most 1 | 0.90431 |  | fast_hot | 0.88766 | 0.90431 | met on the schematic |
| least Rollett K from 1 to 60 GHz, low mode | at least 1 | 45.25 |  | fast_cold | 45.25 | 216.66 | met on the schematic |
| largest \|delta\| from 1 to 60 GHz, low mode | at most 1 | 0.90653 |  | fast_hot | 0.88992 | 0.90653 | met on the schematic |
| output P1dB, high mode | at least 8 | 8.5596 | dBm | slow_hot | 8.5596 | 11.398 | met on the schematic |
| PAE at P1dB, high mode | at least 7 | 7.1967 | % | slow_hot | 7.1967 | 11.354 | met on the schematic |
| largest deviation of a stacked device's peak Vce from the three-device mean at P1dB, high mode | at most 15 | 7.0823 | % | fast_cold | 0.82755 | 7.0823 | met on the schematic |
| highest peak Vce of any HBT up to P1dB, high mode | at most 1.6 | 1.5908 | V | fast_cold | 1.26 | 1.5908 | met on the schematic |
| highest peak Vce of any HBT up to P1dB, low mode | at most 1.6 | 1.3819 | V | fast_hot | 1.1031 | 1.3819 | met on the schematic |
| largest deviation of a stacked device's peak Vce from the three-device mean at P1dB, low mode | at most 15 | 9.2605 | % | slow_hot | 5.3424 | 9.2605 | met on the schematic |
| saturated output power, high mode | at least 13 | 12.222 | dBm | slow_hot | 12.222 | 14.034 | missed on the schematic (stretch) |
| AM-PM at P1dB, high mode | at most 5 | 2.717 | deg | fast_cold | 0.65127 | 2.717 | met on the schematic (stretch) |
| output P1dB, high mode, every mismatch sample | at least 8 | 10.616 | dBm | tt sample 6 | 10.616 | 10.999 | met on the schematic |
| stack balance at P1dB, high mode, every mismatch sample | at most 15 | 2.0268 | % | tt sample 4 | 0.44022 | 2.0268 | met on the schematic |
| highest peak Vce up to P1dB, high mode, every mismatch sample | at most 1.6 | 1.4275 | V | tt sample 4 | 1.3994 | 1.4275 | met on the schematic |
| phase margin of the stack current loop, high mode | at least 45 | 83.948 | deg | fast_cold | 83.948 | 122.83 | met on the schematic |
| phase margin of the stack current loop, low mode | at least 45 | 74.77 | deg | fast_cold | 74.77 | 115.64 | met on the schematic |
| enable edge to every collector current within 5 % of settled, high mode | at most 100 | 60.746 | ns | slow_hot | 26.617 | 60.746 | met on the schematic |
| enable edge to every collector current within 5 % of settled, low mode | at most 100 | 41.412 | ns | slow_cold | 35.153 | 41.412 | met on the schematic |
| supply current, high mode, no RF | at most 40 | 33.441 | mA | tt | 33.441 | 33.441 | met on the schematic |
| supply current, low mode, no RF | at most 12 | 10.294 | mA | tt | 10.294 | 10.294 | met on the schematic |
| power-down current into vdd, en and mode, with mode high and iref present | at most 2 | 0.029701 | uA | fast_hot | 0.029701 | 0.029701 | met on the schematic |
| gain of a -20 dBm burst that starts 100 ns after the enable edge, high mode | at least 9 | 26.258 | dB | tt | 26.258 | 26.258 | met on the schematic |
| gain of a -20 dBm burst that starts 100 ns after the enable edge, high mode | at least 9 | 17.639 | dB | slow_hot | 17.639 | 32.841 | met on the schematic |
| model P1dB against the transistor P1dB, high mode | at most 1 |  | dB |  |  |  | not measured |
| power-down current into vdd and en with the mode pin open | at most 2 | 0.029461 | uA | fast_hot | 0.029461 | 0.029461 | met on the schematic |
| largest move of the stack current over the last 5 ns of any large-signal level, high mode | at most 0.5 | 0.46514 | % | fast_hot | 0.17927 | 0.46514 | met on the schematic |
| largest move of the stack current over the last 5 ns of any large-signal level, low mode | at most 0.5 | 0.46761 | % | slow_hot | 0.26237 | 0.46761 | met on the schematic |

<!-- results end -->



## Stack and driver at P1dB

The large benches print each device's figures at the P1dB input level. The table gives them for
large_high at tt and at the corners that set the thin rows, from the same run, extracted core.

doc/failures.rst gives these figures for each attempt, from `signoff sim` runs named there.

## Crossings

doc/crossings.rst gives the crossings of process, passives, supply and temperature that the
five corners leave out. signoff/crossings.toml runs the short benches there in CI, and `make
crossings-large` the large sweep once.

## Build and test

| command | what it does |
|---|---|
| `make` | runs the main bench, large_high at tt, and prints its figures |
| `make test` | runs the measurement tests (pytest), draws the core, then `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws pa_stack into build/gds/pa_stack.gds |
| `make layout-plot` | draws pa_stack and renders doc/plots/pa_stack_layout.png |
| `make crossings-large` | large_high once at three crossings (runs/crossings_large.toml), outside CI |
| `make results` | rewrites the results table below from the last signoff/pa.toml run |
| `make datasheet` | writes doc/datasheet.md from the last runs of the three configurations |
| `make plots` | writes the tt curves in doc/plots/ from the last signoff/pa.toml run |

CI runs `.ci/run`, which installs the pinned Python packages of `requirements.txt` into its own
environment and calls `make test`. It passes when the tests pass and signoff ends in SIGNOFF
PASS or SIGNOFF OPEN, and it prints the time of the whole run.

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45, the
IHP SG13G2 kit under `$PDK_ROOT`, and `$PYTHON_EXE` naming a Python with the klayout module. The last line that `signoff run` prints is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The clean-clone `.ci/run` of commit 9926db8 took 2,172 s (36 minutes) on 8 cores, over the 30 minutes aimed at, almost all of it the signoff run of pa.toml.

