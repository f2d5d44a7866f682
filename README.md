# rhostack_radar_pa

rhostack_radar_pa is a 24.125 GHz power amplifier hard macro on IHP SG13G2 for an industrial
FMCW level and presence radar. A cascode npn13G2 driver feeds a three-high stack of npn13G2
devices whose upper bases carry stepped capacitors (C2 above C3), so the three collector-emitter
swings are equal and in phase and add at the top collector. A slow bias loop holds the stack's
average current at a multiple of iref, so up to P1dB the stack compresses on current and every
HBT stays at or below 1.6 V peak. The mode pin selects 27 mA (high) or 4.5 mA (low) of stack
current, and the enable pin powers the macro down between chirp bursts. An output detector,
pa_detector, gives vdet, a DC level that follows the output power, and a limit that shunts the
drive ahead of the driver above a threshold, so that at the five corners a radar's full LO
drive and an antenna's mismatch do not take any HBT past 1.6 V. At 3.6 V and -40 C it does not
hold at 0 dBm into 50 ohm (failing): at slow process Q1 passes 1.6 V, since the limit engages
only above P1dB there, and Qd2 does too, also at typical process (Limit).

```
                        +------------------------- pa_ctrl <- en, mode
                        |                              |  wake, preset
                        |            iref ------> pa_bias ------------------+
                        |                    vbd1 vbd2 |  vb1  lad  foot    | vs (sense)
                        v                       |   |  v    v    v         |
 rfin -> pa_match_in -> pa_driver -> pa_match_inter -> pa_stack -> pa_match_out -> rfout
            ^ limit shunts             | col               | out        ^
            |                          v                   v            |
            +-------- limit ------ pa_detector <-----------+      vdd -- sense rppd
                                       |
                                       v vdet
```

## Blocks

| block | file | contents |
|---|---|---|
| pa_top | circuits/pa_top.sp | instances only |
| pa_ctrl | circuits/pa_ctrl.sp | sg13_hv enable decode, mode gated by en, wake and preset one-shots |
| pa_bias | circuits/pa_bias.sp | iref copies, stack current loop, driver mirror reference, ladder header, foot current, power-down switches |
| pa_match_in | circuits/pa_match_in.sp | L-match from 50 ohm to the driver base, with the limit's lv nmos shunts at b (through 1 pF) and at rfin |
| pa_driver | circuits/pa_driver.sp | cascode driver with rppd collector drop |
| pa_match_inter | circuits/pa_match_inter.sp | interstage coil, series cmim, series damper to the Q1 bases |
| pa_stack | circuits/pa_stack.sp | Q1 to Q3, C2 and C3, Q2 follower, ladder with Q3 base-current replica, Q1 ballast |
| pa_match_out | circuits/pa_match_out.sp | sense rppd, shunt coil, series cmim |
| pa_detector | circuits/pa_detector.sp | cascoded vdet follower on a cmim from the top collector with its matched reference branch; the limit: rectifiers on out and col against a matched diode under an hv nmos cascode, a 4 to 1 mirror onto the shunt gates, and a preset that holds the gates from the enable edge |
| pa_coil | circuits/pa_coil.sp | coil with Q = 15 at 24.125 GHz |

The enable, mode and wake control is transistor logic in pa_ctrl with no clock and no state
beyond its two one-shots, so the project has no RTL, synthesis flow or logic fault.

## Ports

| pin | level | notes |
|---|---|---|
| rfin | 50 ohm | DC blocked; a burst that starts while the macro is on needs a linear envelope rise of at least 0.4 ns for every HBT to stay at or under 1.6 V up to P1dB (the vdet follower's cascode peaks at 1.591 V with 0.4 ns at fast_hot at its P1dB input, -19.85 dBm, probe on commit a74f53f, extracted core); a faster start takes that cascode past 1.6 V in its first carrier cycles at fast_hot (failing): 1.601 V with 0.3 ns, 1.668 V with none |
| rfout | 50 ohm load | DC blocked |
| vdd | 3.0 to 3.6 V | |
| gnd | 0 V | |
| en | CMOS to vdd | high = active, open = power-down |
| mode | CMOS to vdd | high = high-power range, ignored in power-down |
| iref | 100 uA into the pin, from a source with 1 Mohm and at most 0.2 pF at the pin | sunk to gnd in power-down; the wake figures hold with this source (Wake-up) |
| vdet | DC, 0.12 to 0.14 V with no RF | output power reading by the transfer formula below, for an ADC input (every bench loads it with 100 kohm and 1 pF); 0.78 V at P1dB at tt (large_high, signoff sim on commit 315e1d3, extracted core) |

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
  (see Drawn core), and the ladder's taps sit at 0.27 and 0.67 of its span above the foot, not
  at the thirds. The span is 0.9 V at fast_hot and under 0.2 V at the slow corners, so the taps
  move DC from Q1 to Q2 and Q3 at 3.6 V, where the peaks are set, and leave 3.0 V nearly alone.
  The Q3 tap went from 0.59 to 0.67 for the passives_slow crossing (wcs cmim with bcs HBTs at
  -40 C), where the swing moves up the stack and Q3 peaked at 1.640 V (`make crossings-large` on
  commit 27c1422, extracted core; 1.587 V on commit df3b0de).
- At slow_hot the stack compressed on the drive of the Q1 bases, not on the balance. The series
  damper at b1 went from 20 to 5 ohm once the upper-base dampers were gone (the Q1 bases then
  show positive resistance at the carrier), and the Q2 and Q3 feeds from 300 to 100 ohm. On the
  schematic P1dB at slow_hot rose from 8.56 to 9.62 dBm and PAE from 7.20 to 9.31 %.
- The driver's gain is set by a 190 ohm base stopper, so that the loss sits ahead of the driver
  and the driver does not compress before the stack.
- The Q3 replica's base resistor is 90 times the resistance that Q3's base current saw (feed
  and tap), since a lift at the ladder foot reaches the Q3 tap as one third of itself.
- The preset pulse sets the follower gate to a replica of its settled level instead of
  shorting the ballast. pa_stack has no wake port, and a ballast short alone gained little in
  a trial because the upper ladder settles on its own time constant.
- The foot current source is a pmos copy of pgate. In high mode at 3.0 V the foot sits 0.19 to
  0.32 V under vdd, so the copy gives 0.57 to 0.68 mA of its 0.9 mA at the slow corners (.op
  probes on commit ca6b1d8, extracted core). C2, C3 and the taps are set with that current. A
  foot mirror of its own restored the current in two attempts but raised the slow_hot spread to 14.9 % and missed the settling at slow_cold, so the
  pmos copy stays (doc/failures.rst, Foot current short at the slow corners).
- Wide MOS are drawn as 5 or 10 um fingers with their junction areas, and every enabled bench
  starts its operating point from typical node voltages (benches/operating_point.inc), since
  Newton from zero drives the kit's HBT self-heating to a NaN temperature.

## Wake-up

In power-down Qd2 and Q3 hold the whole supply with their bases low, and the stack's inner
nodes and the driver's collector feed sit far from their settled levels. With iref from 100 uA
with 1 Mohm and at most 0.2 pF at the pin, as in every wake bench, the wake is sequenced so that
no HBT carries more than a tenth of its settled current with over 1.6 V across it. With more
capacitance at the pin, Qd1's base feed waits for the pin to charge, so Qd2 conducts above
1.6 V while the driver comes up (failing), and the wake takes longer.

| phase | from the enable edge | what happens |
|---|---|---|
| wake pulse | 0 to about 9 ns | a 3 um pmos ramps the ladder over several ns, so the Q2 tap (0.6 pF) and the followers keep up; a twentieth of the cascode divider, joined straight to the cascode base, precharges it within 2 ns; a 560 ohm bleed pulls the driver's collector feed below Qd2's settled collector; the loop amplifier and the Q1 follower are held low by ready_b |
| ready | about 9 ns on | the main ladder header closes through a 10 kohm gate RC, which spreads lad's last step over about 1 ns; the stack loop is released |
| preset pulse | about 9 to 18 ns | the follower gate is joined to its replica, so Q1 comes up with n1 and n2 already near their levels; the bleed stays on |
| after it | to about 40 ns | the bleed's gate decays in about 20 ns while Qd1's current, slowed by the input DC block, the limit shunt's coupling cmim and the iref copies, comes up, so the feed is handed over to Qd1 |
| limit preset | 0 to about 30 ns, then a 100 ns decay | a timer charged over the wake and preset pulses holds a 1 pF hold node at vdd until about 14 ns past the preset pulse; the hold node drives the limit's gates through an nmos follower and 6.5 kohm (0.79 V at slow_cold to 1.14 V at fast_cold), so a burst already running when en rises meets the shunts engaged while the driver and the stack come up; as the hold node decays the gates pass their settled level at about 12 mV/ns and the rectifiers take the level over |

The wake time, t_wake_ns, runs from the enable edge until the collector currents of both stages
stay within 5 % of their settled values. The benches read them in the feed coils: Q3's in
pa_match_out's shunt coil and Qd2's in pa_match_inter's (t_stack_collector_ns and
t_driver_collector_ns). The post also prints when the drops across the 5 ohm sense resistor
and the 275 ohm driver feed settle (t_sense_drop_ns and t_feed_drop_ns). These drops also carry
pa_bias's ladder and loop and the feed bleed, so they settle at other times and do not set the
wake. At slow_hot, where the wake is longest in both modes, the stack's collector current sets
it (Results table).

The wake benches record the Vce and base-emitter voltage of Q1 to Q3, the Q2 follower, the
foot replica, Qd1 and Qd2, and `measure.post wake` prints
each device's highest Vce while it carries more than 10 % of its settled current. The current is
read from Vbe, since the extracted core's devices are renumbered. Against the model's own
collector current on a schematic probe it reads 8 to 10 % where the model gives 10 %, and about
5 % for Q1 in high mode, so a device can conduct a little more than a tenth before it counts.
`signoff sim` of each bench on commit 7825488, extracted core (doc/failures.rst has the
attempts):

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| wake_high vce_on_max_v (V) | 1.226 | 1.255 | 1.216 | 1.430 | 1.406 |
| wake_low vce_on_max_v (V) | 1.340 | 1.257 | 1.234 | 1.446 | 1.396 |

These are the figures before the limit. The Results table gives them with the limit and its
preset, from the clean-clone run.

On that commit the highest at the four crossings of signoff/crossings.toml was 1.446 V
(wake_low at passives_slow). doc/crossings.rst gives the crossings' figures with the limit.

Before, the Q2 follower reached 2.5 to 3.1 V and Qd2 2.5 to 2.8 V at every corner while
conducting. The stack now starts only at the end of the wake pulse, which is why its collector
current sets the wake. The power-down current at fast_hot is 0.035 uA.

drive_wake_high steps en with a 0 dBm source (50 ohm, 24.125 GHz) already running, in high mode,
and records 130 ns at 1 ps steps: the edge comes at 4 ns, after two carrier cycles, and the
record runs 126 ns past it, the slowest wake (72.0 ns at slow_hot, extracted core, in the Results table) and 50 ns of the burst
(benches/drive_wake.inc, shared with drive_wake_low). Its post prints the same vce_on_max_v over
the whole record, with each device's settled current averaged over the carrier from 116 ns, and
the limit's engage time, limit_engage_ns: from the edge until the gate first reaches 0.9 of its
settled level (limit_v). The row vce_drive_wake_high holds it to 1.6 V at every corner, and
vce_drive_wake_low at fast_cold and slow_cold, where low mode peaks highest.

Without a limit Q1 read 2.451 V at fast_cold (`signoff sim signoff/pa.toml drive_wake_high
--corner fast_cold` on commit a0f3f6f, extracted core): the overdrive itself, up to 17 dB past
P1dB, and 0.37 V more while the loop settles under drive. Design u's limit, with no preset,
read 2.157 V there (commit 5d4330a): the detector sees no drive until Qd1's current comes up,
about 20 ns after the edge, and then needs about 4 ns. The preset holds the gates from the edge
instead (doc/failures.rst, Burst start: a limit preset from the enable edge). `signoff sim` of
both decks on commit 66849b4 (design x, 8 to 1 drive, extracted core):

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| drive_wake_high vce_on_max_v (V) | 1.402 | 1.252 | 1.491 | 1.537 | 1.514 |
| drive_wake_low vce_on_max_v (V) | 1.399 | 1.751 (Qd2, 66.9 ns) | 1.416 | 1.492 | 1.540 |

In low mode at slow_cold Qd2 still passes 1.6 V during the handover, 60 to 68 ns after the
edge: out carries too little swing there for the out rectifier, Qd1's mean current rises under
the drive, col sags through the feed, and Qd2's base current pulls the cascode base down before
the col rectifier sees it. That row is on signoff/pending after three attempts (v, w and x);
a clamp on the cascode base, or a sense of the driver's overdrive in the feed's DC drop, are
the next to try. The Results table gives both rows from the clean-clone run with the 4 to 1
drive.

## Output detector

pa_detector gives vdet, a DC level that follows the output power into 50 ohm, so that a radar's
controller can read the output after a burst, and the limit below. It takes out and col from
pa_top, pgate (the iref mirror's gate) from pa_bias, and wake and preset from pa_ctrl. Every bench
loads vdet as an ADC input would, with 100 kohm in parallel with 1 pF.

- An npn13G2 follower takes out through an 18 fF cmim onto its own base capacitance (K about
  0.62 of the output amplitude at its base), behind a 500 ohm base stopper, into a 100 fF hold
  cmim with a wide nmos sink, and reaches the pin through 500 ohm. The pin's 1 pF then settles
  in about 0.8 ns, since a sweep level may last only 8 ns from the operating point.
- The follower's collector sits on an npn13G2 cascode whose base is a Vbe and 0.4 V over the
  reference diode, so the follower runs at about 1.2 V of Vce. Straight on vdd (2.9 to 3.2 V)
  its avalanche current left its base 13 to 77 mV over the reference diode. The cascode's
  collector hangs from vdd on 11.5 kohm of rppd (cascode Vce 0.50 V at slow_cold to 1.51 V at
  fast_hot). An npn diode there stopped the operating point of the loop bench's three macros,
  since nothing bounded its current while a macro came up by gmin stepping.
- Its base is biased through 5 kohm from a matched npn13G2 diode at 100 uA (one iref unit) on
  1.2 kohm, so with no RF vdet rests at that diode's emitter level, 0.12 to 0.14 V over the
  corners. The sink, a copy of a wide nmos diode, runs in its linear region at that level and
  carries 85 uA against the reference's 100 uA; the fixed V_ZERO takes up the difference.
- The transfer formula, in measure/detector.py, is vdet = V_ZERO + VT ln I0(K A / VT), with A
  the output amplitude into 50 ohm, I0 the modified Bessel function of order zero, VT at 27 C,
  V_ZERO = 0.120 V and K = 0.621, read once from two high-mode tt probe levels (-28 and -17.5 dBm
  in, 1.59 and 11.24 dBm out, 24 ns each, extracted core, circuits of commit fbe846a) and fixed
  since. The output power in dBm is 10 + 20 log10(A). `measure.post large` prints vdet_error_db,
  the largest error of the power read this way over the levels from 10 dB under P1dB to P1dB,
  and the rows vdet_error_high and vdet_error_low hold it to 1 dB.

In high mode K A / VT runs from about 7 at 10 dB under P1dB to 30 at P1dB, where the reading is
close to linear in A and the fixed VT costs under 0.45 dB at either end of the temperature
range. The detector draws about 0.3 mA. Low mode is not met: its output 10 dB under P1dB (about
-18 dBm, 0.04 V) gives K A / VT of about 1, where the reading is square law and moves as 1/T, so
a fixed VT is 1.0 to 1.1 dB off at 105 and -40 C from that alone, and the signal there is about
6 mV against a rest level that moves 10 mV over the corners. Probes of the detector alone with
an ideal gain ahead of the follower show that a flat gain of 5 reaches 1.00 dB at fast_hot and
a gain of 8 0.58 dB, so a low-mode stage needs a gain of about 8 held within 5 % over process
and temperature. Three attempts missed (a degenerated common-emitter stage whose 2.2 V of Vce
reversed its base current, a cascoded one at 3.4 to 4.3 times the present coupling with 12 %
spread, 1.37 dB at slow_hot, and one with part of its load in rsil, still -7.5 to +5.9 %), and
any such stage also needs a mode port on pa_detector and low-mode constants in the formula.
vdet_error_low is on signoff/pending with these figures (doc/failures.rst, Low-mode vdet with
an RF gain ahead of the follower).

## Limit

Above a threshold the limit shunts the RF ahead of Qd1, at the driver base b and at rfin. It
leaves the driver's bias alone, since a lower driver current would raise Qd2's DC Vce by 0.275 V
a mA. A pull on the stack current loop's reference, the plan's second path, was tried and is not
in the macro (below). The limit holds every HBT at 1.6 V at 0 dBm into 50 ohm at the five
corners only. At 3.6 V and -40 C it does not (failing): limit_loop read Q1 1.668 V and Qd2
1.780 V at slow process (ss MOS, wcs HBT and passives) and Qd2 1.653 V at typical process
(`make crossings-rectifier` on commit f8763d5, extracted core; 1.646, 1.705 and 1.617 V before
the rectifier cascode, in a copy of commit 23c39bd), since at slow process the limit engages
only above P1dB. Up to P1dB every HBT stays at or under 1.6 V at those crossings (vce_max_v
1.590 V high mode at slow process, 1.344 V low mode).

- Rectifiers: two npn13G2 on cmim dividers, one from out (20.5 fF over 4 fF and its base) and
  one from col (8 fF), conduct near the crest once the coupled peak passes a fixed offset under a
  matched diode at 20 uA: 0.73 V for out, 0.32 V for col. The diode and both emitters sit on one
  diode-connected npn, so the offset sinks (iref copies) keep their headroom at 105 C, and the
  offset, 20 uA through rppd, barely moves with temperature. The out threshold is near 1.15 V of
  peak on out; the col rectifier catches the driver's overdrive, which the compressed stack
  hides from out.
- Cascode: both rectifiers' collectors hang from one hv nmos cascode (20 um) whose gate sits
  13 kohm over the reference diode on its 60 uA feed, so their Vce stays near a Vbe whatever
  vdd is: 0.76 to 1.13 V at rest and 0.37 to 0.72 V at 50 uA over the corners and the
  crossings (DC probes of the whole macro, extracted core: the rest figures on the circuits of
  commit a74f53f, the 50 uA ones, with an ideal sink, on a copy whose cascode lacked its
  source and drain areas).
  Straight on the mirror diode they held vdd less two junction drops, 1.7 to 2.7 V with no RF
  (the same probe on commit 23c39bd). The cascode's source, at tens of uA, sets a pole near 3 GHz, which
  left the gate ringing at 1.2 GHz at slow_cold with a 0.5 pF gate cmim; the gate cmim is
  0.75 pF.
- Drive: the rectified current is mirrored 4 to 1 onto `limit` through a pmos source that caps
  it at 200 uA, into 7.5 kohm, 0.75 pF and the shunt gates, so the gates stay within 1.2 V. A
  30 uA sink holds `limit` at gnd until the copy passes it.
- The knee is not stable at slow_cold. There the limit cuts the drive while the stack, already
  compressed, holds its output on its current, which the stack current loop restores, and the
  two loops trade the output: the gate swings 0.2 to 0.26 V with a period of about 36 ns at
  -12.3 to -12.45 dBm in, with a 6 % swing of the stack current, at 8 to 1 and at 4 to 1. The
  model bench's level there does not settle (model_settle) and its P1dB reads 1.03 dB off
  (model_p1db; clean-clone run of commit b1f48cd), both on signoff/pending. A lower mirror ratio only moved the band, a 2 pF gate
  slowed the cycle, and a copy of the rectified current into the loop's reference node settled
  it (1 to 1, and capped at 10 uA) but let the drive through at 0 dBm: Q1 read 1.659 V (1 to 1)
  and 1.600 V (10 uA) held at fast_hot, and every level of large_high at fast_hot 1.620 V (1 to 1)
  (doc/failures.rst, The limit at its knee). The out offset went from 0.75 to 0.73 V with the
  4 to 1 drive to keep the held peaks' margin.
- Shunts (pa_match_in): a 100 um sg13_lv_nmos at b through a 1 pF cmim (2 kohm return) takes the
  place of the 50 fF shunt cmim with its own off capacitance, and a 60 um one sits at rfin, whose
  DC is already gnd. Once b is held low, rfin sees the series arm (about j86 ohm), so the rfin
  shunt takes the drive about 10 dB further down.
- Preset (Wake-up): from the enable edge the gates are held near 1 V and released slowly, so a
  burst already running at the edge finds the shunts engaged; the feed bleed in pa_driver decays
  in 20 ns (0.3 pF), since Qd1's base comes up later with the coupling cmim to charge.

benches/limit_loop.sp holds a 0 dBm drive into 50 ohm from the first cycle, kicks it 2 dB up for
1 ns at 36 ns and records `limit` to 50 ns. `measure.post limit` prints the highest peak Vce of the
same seven devices as the wake benches over the 10 ns before the kick (row vce_limit_held, at most 1.6 V: the rugged bench's
matched case, in CI at every corner) and the growth of the cycle-averaged gate's deviation, 8 to
12 ns after the kick against 0 to 4 ns after it (row limit_loop_growth, at most 0.5). The model
bench's levels, which fall in the limit's knee, are held to the sweeps' 0.5 % settling by the
row model_settle. The planted fault tests/faults/limit_offset_sink_on_pgate.patch gives the out
offset's sink its gate from pgate instead of iref, and vce_limit_held must fail with it: the
highest peak read 1.871 V at tt and 2.205 V at fast_cold in the faults check of the clean-clone
run of commit b1f48cd, and 1.898 V at fast_hot in a copy with the bench's gmin of 1e-11 S and
rshunt of 1 Tohm, without which that run stopped with timestep too small on the overdriven Qd2
(doc/failures.rst, Clean-clone run of commit b1f48cd). With those options in the bench, the
faults check of the clean-clone run of commit 43a4322 read 1.628 to 2.205 V at all five corners
and counted the fault caught. tests/faults/limit_out_cap_on_col.patch, the out
rectifier's coupling cmim on col, was caught at 8 to 1 but not at 4 to 1, and is a listed miss
on signoff/pending.

Highest peak Vce of any HBT before and after the limit, extracted core:

| case | without a limit | design u (5d4330a) | now |
|---|---|---|---|
| last level of large_high, 8 dB past 1.2 dB of compression | 1.855 V fast_hot, 1.771 V tt (clean-clone run of dadea26) | 1.563 V at most, four corners (signoff sim) | Results table (vce_sweep_high) |
| 0 dBm into 50 ohm, settled | Qd2 2.981 V fast_cold (probe) | Q2 1.553 V fast_cold, Q1 1.571 V fast_hot (probe) | Results table (vce_limit_held) |
| 0 dBm into 2:1, settled, fast_cold and fast_hot | 3.012 V (rugged, a146adb) | 1.580 V (rugged, signoff sim) | rugged below |
| full-drive wake, high mode | 2.451 V fast_cold (a0f3f6f) | 2.157 V fast_cold | Results table (vce_drive_wake_high) |

The limit acts near P1dB at the fast corners, where the landed design already peaked at 1.580 V
at P1dB, so P1dB and PAE there fall (Results table), inside the specification. Its shunts' off
capacitance costs about 0.5 dB of small-signal gain at tt, and Psat, a stretch row, falls with
the limit holding the output. The preset is still decaying 100 ns after the edge: burst_high,
a -20 dBm burst 100 ns after the edge, reads 27.30 dB at tt and 28.17 dB at fast_hot
(`signoff sim` on commit 03b165d) against 28.31 dB at tt without a limit (clean-clone run of
dadea26) and 29.64 dB at fast_hot with design u's gates at rest (probe on a18608b), inside its
9 dB row. A burst that starts while the macro is already on still meets
the limit's own attack, about 4 ns, in its first nanoseconds (2.35 to 2.64 V 5 to 10 ns into a
0 dBm level from the operating point with design u, probe); no row holds that case yet, and it
is on signoff/pending (limit_burst_start).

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

The core is 218.4 by 38.6 um (8,418 um2). In the clean-clone `.ci/run` of commit a033e95 it has no DRC error, LVS matches, the extraction (capacitance only) gives 277 fF of wiring, and the layout fault (a dropped TopVia1 under the C2 and C3 tabs) is caught by LVS.

Every bench of signoff/pa.toml and signoff/crossings.toml simulates the extracted pa_stack
(capacitance only), with the other blocks from their schematics. signoff's own tables call
those rows "on the schematic", since the other blocks stay schematic. The run folders' netlists
show which core was used (cells.spice begins "pa_stack, extracted by Magic"), and `make
results` and `make datasheet` mark each figure by that line.

signoff/pa_stack.toml runs one bench, `stack`: the whole amplifier in high mode with the
extracted core, at tt, slow_hot and fast_cold. Its first level is -39 dBm. Coarse 3 dB steps
run until the gain has fallen 0.5 dB, then 0.5 dB steps start 1 dB below a P1dB input predicted
from the last two coarse levels and stop one level past 1 dB of compression.

Its figures in the same run, extracted core:

| corner | levels | P1dB (dBm) | PAE at P1dB (%) | peak Vce of Q1, Q2, Q3 at P1dB (V) | spread (%) |
|---|---|---|---|---|---|
| tt | 11 | 11.54 | 12.81 | 1.494, 1.388, 1.338 | 6.19 |
| slow_hot | 14 | 9.69 | 9.38 | 1.349, 1.192, 1.166 | 9.16 |
| fast_cold | 10 | 11.83 | 12.32 | 1.487, 1.579, 1.505 | 3.65 |

## Model

The behavioural model (model/) cascades two blocks at the interface between the driver and the
stack, the Q1-base voltage b1. Each block is fitted from its own simulations at the corner, in
which it is loaded by the next stage's transistors, and the whole amplifier is never used to
fit it.

| block | input | output | bench |
|---|---|---|---|
| driver chain (pa_match_in, pa_driver, pa_match_inter) | open-circuit amplitude of the 50 ohm source | b1 phasor | the whole topology, of which only b1 is read |
| stack (pa_stack with pa_bias, pa_ctrl and pa_match_out) | b1 amplitude | rfout phasor against b1 | b1 driven through pa_match_inter from a source with the driver's collector resistance and capacitance at the carrier, found at each corner |

Each block's AM-AM is a Rapp curve, out = g a / (1 + (g a / a_sat)^2p)^(1/2p), where it fits
within 0.2 dB, and its AM-PM a Saleh curve, phi = phi0 + alpha a^2 / (1 + beta a^2), where it
fits within 0.5 degree. Otherwise the block is a monotone cubic table in log amplitude. The
driver takes the table, since its gain rises by about 1.4 dB as the stack compresses and its
input impedance grows. The cascade's gain is G = |2 v_out / v_source|^2 for the 50 ohm ports,
and P1dB is read against the gain at the lowest level that both records share.

The small-signal parts come from .ac of the same two topologies: the gain across 24.0 to
24.25 GHz, its drift from the corner's temperature and 20 C either side, and each block's gain
against its own collector current with iref scaled from 0.25 to 1.1. The wake-up RF envelope
maps the driver and stack currents after the enable edge through those gains, and below the
lowest recorded current a block's gain falls in proportion to its current, as a bipolar stage's
transconductance does. Output noise is the .noise density into the load at 24.125 GHz. ngspice
has no periodic noise analysis, so this is an estimate about the enabled operating point. The
rppd resistors contribute noise (body and contact thermal noise and 1/f terms). A .noise listing
of each device's share, made by hand at tt with the extracted core while the model bench was
written and not part of CI, gave the 53 rppd instances 37 % of the output noise power over 24.0
to 24.25 GHz, most of it from the driver's base stopper (21 %) and mirror feed (14 %).

The model bench (`model` in signoff/pa.toml, `python3 -m model.bench`) runs at every corner
from the corner's header and netlist, so pa_stack is the extracted core. Its stack record takes
up to eight levels from a linear -5 dBm at rfout, in 4 dB steps and then 2 dB steps past 1 dB
to 4 dB of compression, and its driver record six to eight levels chosen from the driver's
small-signal gain so that b1 covers the stack record. The driver chain's levels run in the whole
amplifier into 50 ohm, so they carry the limit as it acts there; where the limit holds b1 under
the stack record's top, the driver sweep ends once the cascade reaches 1.5 dB past its own P1dB
input, and one more level goes to the interval whose compression rises most, the limit's knee.
It prints settle_max_pct, the largest move of any of its levels, held to 0.5 % by the row
model_settle. It fits the model, predicts P1dB, and then runs the whole
amplifier at the driver's first level, at the predicted P1dB input and 0.5 dB either side of
it, extended until P1dB is bracketed. It prints p1db_error_db against the transistors' P1dB
and the model's own figures, and keeps every record in its run folder (model/*.csv). Benches
share no results. `make linearity` and `make chirp` run the model on those records outside CI.
In the clean-clone run of commit a033e95, without the limit, the model's P1dB came within 0.03
to 0.16 dB of the transistors' at the five corners, with the extracted core; with the limit the
Results table gives the row from the clean-clone run. doc/datasheet.md
gives its figures at every corner.
The small-signal gain from the transient levels reads about 0.4 dB under the .ac gain of the same
topology (29.75 against 30.14 dB at tt), in the model bench and in large_high alike. It is gear
integration's numerical damping at 1 ps steps: trapezoidal integration at 1 ps read 30.07 dB,
and moved P1dB by -0.06 dB and vce_max by -5 mV at tt (probe runs in doc/failures.rst). The
benches keep gear, which the kit's MOS need to converge.

The model's fault (tests/faults/sense_half_width.patch, the sense drawn at half width) must fail
model_p1db_tt, the model's own P1dB held to the specification's 8 dBm at tt. A fault reruns its
row alone, so that row and the fault sit in signoff/model_fault.toml, whose two runs of the
model bench overlap the sweeps of signoff/pa.toml.

## Results

The table comes from the `.ci/run` on a clean clone of commit 43a4322, run on 2026-12-25 with nothing else on the machine (`make results`), and so do doc/datasheet.md, the short-bench table of doc/crossings.rst and the tt curves in doc/plots/ (`make datasheet`, `make plots`). The model's linearity, wake and chirp plots are still those of the clean-clone run of commit a033e95 (`make linearity`, `make chirp` were not run again). pa_stack, crossings and model_fault ended SIGNOFF PASS and pa SIGNOFF OPEN on its spec check alone, whose four failing rows are on signoff/pending; its faults check passed, both planted faults of signoff/pa.toml caught. The stretch row psat_high misses with the limit in. Every row's runs used the extracted pa_stack with the other blocks from their schematics, as the Netlist column says; signoff's own Status words read "on the schematic" for these. Mismatch rows take 6 fixed seeds at tt.

<!-- results begin -->
Generated by `make results` (report/results.py) from build/signoff/pa/spec/table.md and build/signoff/pa/spec/values.csv
of signoff/pa.toml (verdict OPEN). The netlist column reads extracted core where the
cells.spice of every run folder behind the row holds pa_stack as extracted by Magic, and schematic
where it holds pa_stack's schematic. Edit the generator, not this table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| small-signal gain at 24.125 GHz, high mode | at least 9 | 20.696 | dB | slow_hot | 20.696 | 37.029 | met on the schematic | extracted core |
| small-signal gain at 24.125 GHz, low mode | at least 6 | 13.569 | dB | slow_hot | 13.569 | 29.035 | met on the schematic | extracted core |
| least Rollett K from 1 to 60 GHz, high mode | at least 1 | 27.827 |  | fast_cold | 27.827 | 157.6 | met on the schematic | extracted core |
| largest \|delta\| from 1 to 60 GHz, high mode | at most 1 | 0.87412 |  | fast_hot | 0.86025 | 0.87412 | met on the schematic | extracted core |
| least Rollett K from 1 to 60 GHz, low mode | at least 1 | 54.13 |  | fast_cold | 54.13 | 385.3 | met on the schematic | extracted core |
| largest \|delta\| from 1 to 60 GHz, low mode | at most 1 | 0.87632 |  | fast_hot | 0.86323 | 0.87632 | met on the schematic | extracted core |
| output P1dB, high mode | at least 8 | 9.6459 | dBm | slow_hot | 9.6459 | 11.489 | met on the schematic | extracted core |
| PAE at P1dB, high mode | at least 7 | 8.5566 | % | fast_hot | 8.5566 | 14.083 | met on the schematic | extracted core |
| largest deviation of a stacked device's peak Vce from the three-device mean at P1dB, high mode | at most 15 | 9.5869 | % | slow_hot | 1.6629 | 9.5869 | met on the schematic | extracted core |
| highest peak Vce of any HBT up to P1dB, high mode | at most 1.6 | 1.5403 | V | fast_cold | 1.3327 | 1.5403 | met on the schematic | extracted core |
| highest peak Vce of any HBT up to P1dB, low mode | at most 1.6 | 1.5267 | V | fast_hot | 1.2162 | 1.5267 | met on the schematic | extracted core |
| largest deviation of a stacked device's peak Vce from the three-device mean at P1dB, low mode | at most 15 | 9.8173 | % | fast_cold | 7.8379 | 9.8173 | met on the schematic | extracted core |
| saturated output power, high mode | at least 13 | 10.649 | dBm | fast_cold | 10.649 | 12.536 | missed on the schematic (stretch) | extracted core |
| AM-PM at P1dB, high mode | at most 5 | 1.7836 | deg | slow_cold | 0.15395 | 1.7836 | met on the schematic (stretch) | extracted core |
| output P1dB, high mode, every mismatch sample | at least 8 | 11.138 | dBm | tt sample 3 | 11.138 | 11.349 | met on the schematic | extracted core |
| stack balance at P1dB, high mode, every mismatch sample | at most 15 | 7.7182 | % | tt sample 4 | 4.6551 | 7.7182 | met on the schematic | extracted core |
| highest peak Vce up to P1dB, high mode, every mismatch sample | at most 1.6 | 1.4984 | V | tt sample 4 | 1.453 | 1.4984 | met on the schematic | extracted core |
| phase margin of the stack current loop, high mode | at least 45 | 83.365 | deg | fast_cold | 83.365 | 123 | met on the schematic | extracted core |
| phase margin of the stack current loop, low mode | at least 45 | 74.862 | deg | fast_cold | 74.862 | 117.3 | met on the schematic | extracted core |
| enable edge to every collector current within 5 % of settled, high mode | at most 100 | 72.046 | ns | slow_hot | 35.34 | 72.046 | met on the schematic | extracted core |
| enable edge to every collector current within 5 % of settled, low mode | at most 100 | 59.524 | ns | slow_hot | 39.988 | 59.524 | met on the schematic | extracted core |
| supply current, high mode, no RF | at most 40 | 33.842 | mA | tt | 33.842 | 33.842 | met on the schematic | extracted core |
| supply current, low mode, no RF | at most 12 | 10.685 | mA | tt | 10.685 | 10.685 | met on the schematic | extracted core |
| power-down current into vdd, en and mode, with mode high and iref present | at most 2 | 0.038355 | uA | fast_hot | 0.038355 | 0.038355 | met on the schematic | extracted core |
| gain of a -20 dBm burst that starts 100 ns after the enable edge, high mode | at least 9 | 27.237 | dB | tt | 27.237 | 27.237 | met on the schematic | extracted core |
| gain of a -20 dBm burst that starts 100 ns after the enable edge, high mode | at least 9 | 18.5 | dB | slow_hot | 18.5 | 33.642 | met on the schematic | extracted core |
| model P1dB against the transistor P1dB, high mode | at most 1 | 1.0303 | dB | slow_cold | 0.027233 | 1.0303 | missed on the schematic | extracted core |
| power-down current into vdd and en with the mode pin open | at most 2 | 0.038116 | uA | fast_hot | 0.038116 | 0.038116 | met on the schematic | extracted core |
| largest move of the stack current over the last 5 ns of any large-signal level, high mode | at most 0.5 | 0.49779 | % | fast_cold | 0.18403 | 0.49779 | met on the schematic | extracted core |
| largest move of the stack current over the last 5 ns of any large-signal level, low mode | at most 0.5 | 0.38259 | % | slow_hot | 0.082273 | 0.38259 | met on the schematic | extracted core |
| highest peak Vce of any HBT at any level of the high-mode sweep, up to 8 dB past 1.2 dB of compression | at most 1.6 | 1.5774 | V | slow_hot | 1.3907 | 1.5774 | met on the schematic | extracted core |
| highest peak Vce of any HBT at any level of the low-mode sweep, up to 8 dB past 1.2 dB of compression | at most 1.6 | 1.5267 | V | fast_hot | 1.2211 | 1.5267 | met on the schematic | extracted core |
| highest Vce of any HBT while it carries more than 10 % of its settled current, from the enable edge on, high mode | at most 1.6 | 1.533 | V | fast_cold | 1.1708 | 1.533 | met on the schematic | extracted core |
| highest Vce of any HBT while it carries more than 10 % of its settled current, from the enable edge on, low mode | at most 1.6 | 1.5747 | V | fast_cold | 1.3132 | 1.5747 | met on the schematic | extracted core |
| highest Vce of any HBT while it carries more than 10 % of its settled current, enable edge with a 0 dBm source already running, high mode | at most 1.6 | 1.5749 | V | fast_cold | 1.2708 | 1.5749 | met on the schematic | extracted core |
| highest Vce of any HBT while it carries more than 10 % of its settled current, enable edge with a 0 dBm source already running, low mode | at most 1.6 | 1.7867 | V | slow_cold | 1.6114 | 1.7867 | missed on the schematic | extracted core |
| largest error of the output power read from vdet by the datasheet's transfer formula, from 10 dB below P1dB to P1dB into 50 ohm, high mode | at most 1 | 0.43408 | dB | slow_hot | 0.062141 | 0.43408 | met on the schematic | extracted core |
| largest error of the output power read from vdet by the datasheet's transfer formula, from 10 dB below P1dB to P1dB into 50 ohm, low mode | at most 1 | 5.6205 | dB | slow_hot | 1.2887 | 5.6205 | missed on the schematic | extracted core |
| growth of the rfout envelope from 2.5 to 4.5 ns to 13 to 15 ns after current kicks at the Q1 bases and the output, no RF, high mode | at most 1 | 0.00017633 |  | tt | 8.0528e-08 | 0.00017633 | met on the schematic | extracted core |
| growth of the rfout envelope from 2.5 to 4.5 ns to 13 to 15 ns after current kicks at the Q1 bases and the output, no RF, low mode | at most 1 | 8.5468e-06 |  | slow_cold | 1.0496e-07 | 8.5468e-06 | met on the schematic | extracted core |
| largest move of the stack current over the last 5 ns of any level of the model bench (stack block, driver chain and whole amplifier), high mode | at most 0.5 | 0.56825 | % | slow_cold | 0.35113 | 0.56825 | missed on the schematic | extracted core |
| highest peak Vce of any HBT over the 10 ns before the kick, 0 dBm into 50 ohm with the limit engaged, high mode | at most 1.6 | 1.5939 | V | fast_cold | 1.4768 | 1.5939 | met on the schematic | extracted core |
| largest deviation of the cycle-averaged limit gate 8 to 12 ns after a 1 ns, 2 dB kick of a 0 dBm drive, over the largest 0 to 4 ns after it, high mode | at most 0.5 | 0.46128 |  | slow_hot | 0.022588 | 0.46128 | met on the schematic | extracted core |

<!-- results end -->



## Stack and driver at P1dB

The large benches print each device's figures at the P1dB input level. Each level records the
Vce of every npn13G2 of the macro, 27 instances in 19 columns (benches/large_device_columns.inc;
devices that share their three nodes take one column, and tests/test_device_columns.py checks
the list against the circuits), so vce_max_v, the rows vce_high and vce_low, covers the
detector's and pa_bias's devices as well as the stack and the driver. The table gives the
figures for large_high at tt and at the corners that set the thin rows, from the same run,
extracted core.

| corner | P1dB (dBm) | PAE (%) | Vce fundamental deviation Q1, Q2, Q3 (%) | phase of Q2, Q3 against Q1 (deg) | DC Vce Q1, Q2, Q3 (V) | least Vce Q1, Q2, Q3 (V) | least Vce Qd1, Qd2 (V) | highest peak (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.36 | 12.06 | +0.6, -0.5, -0.2 | -11.4, -13.0 | 1.101, 1.029, 0.935 | 0.699, 0.612, 0.514 | 1.000, 0.665 | 1.486 |
| slow_hot | 9.65 | 9.15 | +16.9, -2.3, -14.6 | -17.5, -12.7 | 0.972, 0.903, 0.883 | 0.598, 0.582, 0.598 | 0.715, 0.587 | 1.352 |
| fast_hot | 10.32 | 8.56 | -0.9, -1.2, +2.1 | -9.2, -14.0 | 1.201, 1.156, 1.017 | 0.848, 0.789, 0.633 | 1.291, 0.807 | 1.540 |
| fast_cold | 10.43 | 8.82 | -16.5, -0.6, +17.0 | -7.6, -15.8 | 1.126, 1.206, 1.041 | 0.825, 0.837, 0.605 | 1.207, 0.971 | 1.540 |
| slow_cold | 11.49 | 14.08 | +1.0, -0.3, -0.7 | -13.5, -13.0 | 0.930, 0.943, 0.885 | 0.523, 0.527, 0.467 | 0.745, 0.536 | 1.333 |

## Rugged bench

The specification holds every HBT at 1.6 V peak up to P1dB into 50 ohm. A radar drives the
macro from a fixed LO level into an antenna, so runs/rugged.toml (signoff/rugged.toml until commit a0f3f6f) holds the same 1.6 V at
0 dBm available from 50 ohm at 24.125 GHz, high mode, into 50 ohm and into 2:1 VSWR at five
phases. It runs at fast_cold and fast_hot, where the gain is highest and 3.6 V puts the most DC
on every device. Its two decks, benches/rugged_matched.sp (50 ohm and 2:1 at 0 and 45 degrees)
and benches/rugged_reactive.sp (2:1 at 90, 270 and 315 degrees), share benches/rugged.inc and
simulate the whole amplifier with the extracted pa_stack, and each load is a series R with L or
C behind rfout. The 1.6 V that it holds is a claim for the five corners: at 3.6 V and -40 C,
Q1 and Qd2 pass 1.6 V at 0 dBm into 50 ohm at slow process, and Qd2 at typical process
(failing; Limit).

| load | Gamma | R (ohm) | X (ohm) | L (pH) | C (pF) |
|---|---|---|---|---|---|
| matched | 0 | 50 | 0 | 4.352 | 10 |
| vswr2_0 | 1/3 at 0 degrees | 100 | 0 | 4.352 | 10 |
| vswr2_45 | 1/3 at 45 degrees | 69.476 | +36.845 | 247.42 | 10 |
| vswr2_90 | 1/3 at 90 degrees | 40 | +30 | 202.27 | 10 |
| vswr2_270 | 1/3 at 270 degrees | 40 | -30 | 10 | 0.2093 |
| vswr2_315 | 1/3 at 315 degrees | 69.476 | -36.845 | 10 | 0.1720 |

The element that carries no reactance stays at 10 pF or 10 pH, and the other takes up its
reactance, so X is exact at the carrier. A 1 Mohm across the capacitor gives rfout its DC path.
The loads of a deck are switched with `alterparam` and `reset` in one run, and the two decks of
a corner run side by side. Each load runs until the stack
current moves less than 0.5 % over its last 5 ns, from 16 ns and doubling up to 48 ns, with the
loop amplifier started at the value the load before left it (benches/level_settle.inc, as in the
sweeps). The first load starts from the operating point without RF. A load that doubles goes on
from where it stopped, in one transient (`stop when` and `resume`), rather than running again
from its start.
`measure.post rugged` prints the power into each load, each device's highest Vce over the last
24 carrier cycles, and `vce_max_v` with the load and the device that set it.

With the limit in the macro, `signoff sim runs/rugged.toml rugged_matched rugged_reactive -j 4`
on commit 03b165d (extracted core) read at fast_cold, peaks in V:

| load | power into the load (dBm) | Q1 | Q2 | Q3 | Qd2 |
|---|---|---|---|---|---|
| 50 ohm | 10.93 | 1.439 | **1.553** | 1.455 | 1.498 |
| 2:1 at 0 | 7.74 | 1.355 | **1.580** | 1.533 | 1.426 |
| 2:1 at 45 | 8.47 | 1.373 | **1.576** | 1.522 | 1.448 |
| 2:1 at 90 | 9.96 | 1.419 | **1.563** | 1.498 | 1.501 |
| 2:1 at 270 | 9.09 | 1.390 | **1.575** | 1.519 | 1.458 |
| 2:1 at 315 | 7.91 | 1.359 | **1.580** | 1.533 | 1.427 |

Every load settled (at most 0.30 % over its last 5 ns). Both fast_hot decks stopped with
"timestep too small", rugged_matched 3.2 ns into its second load and rugged_reactive 0.23 ns
into its first, so the rows have no fast_hot value; `rugged` on signoff/pending says so, and
doc/failures.rst (The limit at its knee: 8 to 1 against 4 to 1) has the run. The 50 ohm case
runs in CI at every corner as vce_limit_held (Limit).

Before the limit both rows missed. Figures from `signoff run signoff/rugged.toml -j 2` on commit
4c66c0d, when one deck ran all six loads, extracted core, peaks in V with the highest of each
load in bold:

| corner | load | power into the load (dBm) | Q1 | Q2 | Q3 | Q2 follower | Qd1 | Qd2 | stack current moved in the last 5 ns (%) |
|---|---|---|---|---|---|---|---|---|---|
| fast_cold | 50 ohm | 16.10 | 2.151 | 1.596 | 1.752 | 1.313 | 0.414 | **2.989** | 1.98 |
| fast_cold | 2:1 at 0 | 15.61 | 2.353 | 1.823 | 2.417 | 1.312 | 0.417 | **2.958** | 0.64 |
| fast_cold | 2:1 at 45 | 15.00 | 2.263 | 1.977 | 2.533 | 1.321 | 0.413 | **3.002** | 0.54 |
| fast_cold | 2:1 at 90 | 15.08 | 2.215 | 1.969 | 2.438 | 1.320 | 0.408 | **3.011** | 0.44 |
| fast_cold | 2:1 at 270 | 15.91 | 2.289 | 1.554 | 1.805 | 1.297 | 0.418 | **2.899** | 0.53 |
| fast_cold | 2:1 at 315 | 15.88 | 2.490 | 1.608 | 2.138 | 1.286 | 0.419 | **2.856** | 0.42 |
| fast_hot | 50 ohm | 15.86 | 2.209 | 1.541 | 1.669 | 1.350 | 0.521 | **2.790** | 1.86 |
| fast_hot | 2:1 at 0 | 15.34 | 2.339 | 1.821 | 2.273 | 1.354 | 0.521 | **2.784** | 0.36 |
| fast_hot | 2:1 at 45 | 14.67 | 2.273 | 1.937 | 2.384 | 1.358 | 0.520 | **2.815** | 0.39 |
| fast_hot | 2:1 at 90 | 14.68 | 2.231 | 1.892 | 2.274 | 1.361 | 0.517 | **2.819** | 0.20 |
| fast_hot | 2:1 at 270 | 15.53 | 2.302 | 1.565 | 1.694 | 1.343 | 0.525 | **2.708** | 0.26 |
| fast_hot | 2:1 at 315 | 15.58 | 2.402 | 1.663 | 2.010 | 1.348 | 0.522 | **2.715** | 0.03 |

Qd2 peaks highest into every load at both corners, since Qd1's collector never rises above
0.41 to 0.53 V and the cascode holds the rest of the driver's swing. In the stack the device
that peaks moves with the load phase, Q3 into 45 and 90 degrees (and 0 degrees at fast_cold)
and Q1 into the other loads. The first load at both corners and three more at fast_cold were
read while the stack current still moved more than the sweeps' 0.5 % over the last 5 ns, with
the load at its 48 ns bound.

The run took 4,034 s, 67.1 CPU minutes at fast_cold and 40.5 at fast_hot, beside other
simulations on the machine. With the loads continued rather than rerun, benches/rugged_matched.sp
alone at fast_cold still took 25.0 CPU minutes (`signoff sim runs/rugged.toml rugged_matched
--corner fast_cold` on commit a0f3f6f, extracted core): all three loads ran to their 48 ns bound
(the stack current still moved 1.91, 0.53 and 0.92 % in the last 5 ns), and a 0 dBm level runs
at 16 to 25 CPU seconds a nanosecond against about 6 at P1dB, since every timepoint takes about
five Newton iterations through the saturated devices. It read 3.007 V, Qd2 into 2:1 at 45
degrees (3.006 V before). The four runs of a configuration would add about 100 CPU minutes to a
CI run that aims at 30 minutes, so the configuration sits in runs/rugged.toml and runs by `make
rugged`, outside CI, and signoff/pending says so under `rugged`.

## Crossings

doc/crossings.rst gives the crossings of process, passives, supply and temperature that the
five corners leave out. signoff/crossings.toml runs the short benches there in CI, and `make
crossings-large` the large sweep once.

## Build and test

| command | what it does |
|---|---|
| `make` | runs the main bench, large_high at tt, and prints its figures; it exits non-zero while a row of that bench misses (on a fresh clone of commit 43a4322, empty HOME and $PYTHON_EXE unset, it built .venv and the core and exited 0, every level at or under 1.505 V, vdet error 0.06 dB) |
| `make test` | runs the measurement tests (pytest), draws the core, then `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws pa_stack into build/gds/pa_stack.gds |
| `make layout-plot` | draws pa_stack and renders doc/plots/pa_stack_layout.png |
| `make crossings-large` | large_high once at three crossings (runs/crossings_large.toml), outside CI |
| `make crossings-rectifier` | large_high, large_low and limit_loop at 3.6 V and -40 C (ss and tt) and at 3.0 V and 105 C (ff), every npn13G2 recorded (runs/crossings_rectifier.toml), outside CI |
| `make results` | rewrites the results table below from the last signoff/pa.toml run |
| `make datasheet` | writes doc/datasheet.md from the last runs of the configurations, and the tt S-parameters of both modes as Touchstone files in build/touchstone/ |
| `make plots` | writes the tt curves in doc/plots/ from the last signoff/pa.toml run |
| `make linearity` | the model's AM-AM and AM-PM to the end of its records at every corner, with the transistors' levels, from the model bench's records of the last signoff/pa.toml run (build/linearity/summary.csv, doc/plots/linearity.png) |
| `make chirp` | four chirp bursts a corner on the model, each with its wake and power-down, from the same records (build/chirp/summary.csv, doc/plots/chirp_burst.png, doc/plots/wake_envelope.png) |

Every target first builds the pinned Python environment of `requirements.txt` in .venv
(klayout 0.30.12 among its packages, for the layout script) and the drawn core that it needs,
so `make` and `make test` each work on a fresh clone with python3 alone. CI runs `.ci/run`,
which installs the Debian packages it uses and calls `make test`. It passes when the tests pass
and signoff ends in SIGNOFF PASS or SIGNOFF OPEN, and it prints the time of the whole run.

The project needs `signoff`, the group's sign-off command, on the PATH, with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff run` prints is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The clean-clone `.ci/run` of commit 43a4322 (empty HOME, $PYTHON_EXE unset) took 5,269 s (88 minutes) on 8 cores with nothing beside it, pa on six runs, and exited 0. That of d4fd450, with the same circuits and benches, took 4,577 s; the cause of the difference was not looked into. That of b1f48cd took 5,384 s. The run of commit f6ad36a, with pa on eight runs, took 3,373 s, and that of dadea26, without the limit, 3,123 s. The rugged configuration (about 100 CPU minutes) runs outside CI by `make rugged`. The model bench's locked row model_p1db sits in pa.toml, so the model bench cannot start in a configuration of its own, against the 30 minutes aimed at.
