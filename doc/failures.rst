Design failures
===============

Each entry is a failure met while building, with its cause and the fix.

The commits named in the entries from "Peaks at 0 dBm and into 2:1" on (4c66c0d, 6408550,
7825488, 897a8c8, 12a23c9, 89eb86e, ee6fa04, 73402b9, a146adb and the others of that work) were
made in a working history that did not land. Their changes landed together in commit 897c6cf,
whose tree is that history's last. The circuits of those commits (the first-cut limit among
them) survive only as the text of these entries.

Driver stability
----------------

Rollett K fell to 0.83 near 24 GHz with the driver's base fed straight from the input match.
A 10 ohm rppd base stopper in series with the Qd1 bases brought K above 1 for about 2 dB of
gain. The stopper later became the gain-setting element (see below).

Cascode base ground
-------------------

A few ohms in series with the cascode base capacitor turned the driver collector's impedance
negative. The cascode base capacitor sits directly on the base with no series resistor.

Negative input resistance at the Q1 bases
-----------------------------------------

With the first interstage (coil, series cmim and a 10 ohm, 4.5 pF shunt at b1), K was -6 at
19.8 GHz at tt and S22 was +0.9 dB at fast_cold in high mode. The 27 mA stack's Q1 bases show
-2.4 ohm (tt) to -4.2 ohm (fast_cold) of input resistance near the carrier, and a low shunt
resistance at b1 left the stack's output negative-resistance. A 20 ohm series rppd at b1
replaces the shunt.

Mistuned interstage coil
------------------------

The 0.25 nH interstage coil with the first series capacitor put a 40 dB gain peak at 18.8 GHz.
The interstage was retuned (0.245 nH, 0.19 pF) to peak at the carrier.

Driver compression in a lossy interstage
----------------------------------------

A design with 62 ohm series and 266 ohm parallel damping in the interstage loaded the driver
with about 30 ohm. It needed 11 mA of fundamental at the stack's P1dB, so its average current
rectified up to 9.5 mA, the 275 ohm feed dropped vfeed and Qd2 saturated. The loss now sits in
a 190 ohm base stopper, and the driver's collector load stays above 100 ohm.

Stopper capacitance in the input match
--------------------------------------

A 20 um wide stopper carried about 35 fF of substrate capacitance that the input match relied
on, and narrowing it took S11 to -3 dB. An explicit 50 fF cmim at the driver base now holds the
match.

Stack P1dB at 21 mA
-------------------

The first stack at 21 mA with its first output match (38 + j20 ohm before the collector
capacitance) gave 7.0 dBm of P1dB at tt with an ideal drive and a slow servo holding the
current. With the loop holding the average current, the fundamental at 1 dB compression is
0.90 of the average, so 21 mA cannot reach 8 dBm. The stack now runs 27 mA into a real 45 to
50 ohm.

Open-loop stack
---------------

With vb1 fixed, the same stack's current climbed from 22 to 29 mA by 13.7 dBm of output and Q1
peaked at 1.77 V. A passive ballast cannot hold the current over the beta spread, so the
stack current loop holds it.

Cascode divider current
-----------------------

The first vbd2 divider drew 0.4 mA. Its rppd segments had been sized for ten times the real
sheet resistance (about 260 ohm a square). The divider is now 26.5 and 49 kohm, about 40 uA.

Slow wake of the loop
---------------------

The stack current settled 90 to 220 ns after enable. The follower gate slewed up from gnd into
the compensation capacitors at the amplifier's 100 uA. The wake pulse now connects the follower
gate to a replica of its settled level (an nmos diode on a 4-unit npn diode), so the loop only
trims it.

Kick at the end of the wake pulse
---------------------------------

The follower gate jumped 0.3 to 0.45 V when the wake pulse ended, because the replica's 2 kohm
feed stayed connected on the follower side of the switch. The feed now enters on the replica
side, so the gate sees no feed once the pulse ends.

Low-mode current drift with temperature
---------------------------------------

The low-mode stack current rose 7 % at slow_hot. A long narrow reference did not share the short
sense resistor's contact resistance, and a 27 to 35 ohm mode switch made up about 10 % of the
low-mode reference. The reference is now built from segments of the sense's own length, and
the switch is 600 um wide (about 9 ohm). When the sense became 84 by 1.346 um (5 ohm) for 27 mA,
the segments followed to 5.54 by 1.346 um.

Loop margin at the Q1 base pole
-------------------------------

The first compensation gave 52 degrees at 20 MHz. The pole of the 1.5 kohm ballast with the Q1
base network sat near the unity-gain frequency. A 2.5 kohm series zero on each compensation
capacitor cancels it.

Self-heating at zero current
----------------------------

The fast_cold operating point failed with NaN because the wake replica's npn floated at exactly
zero current between pulses, where the kit's self-heating model breaks down. A 250 kohm trickle
from lad (about 7 uA, off in power-down) keeps it conducting. A 0.5 uA trickle was not enough.

Ladder header drop
------------------

The 200 um header dropped 15 mV at slow_hot, which moves every tap. It is now 400 um wide
(3.6 mV at tt, 7.3 mV at slow_hot).

Q2 follower density
-------------------

Q1's DC Vce came out 50 to 100 mV high. The one-unit Q2 follower runs near a ninth of the stack's
density, so its Vbe is about 80 mV short of the stack's. A 0.1 mA standing current through a
900 ohm emitter segment takes most of that back.

Replica lift reaches the taps in thirds
---------------------------------------

A lift at the ladder foot reaches the Q3 tap as one third and the Q2 tap as two thirds, so a
replica that lifts the foot by Q3's feed drop corrects only a third of it. The replica's base
resistor is 81 kohm, 90 times the 900 ohm that Q3's base current sees (300 ohm feed and the
tap's 600 ohm), and the Q2 follower's feed is twice that, so the Q2 tap's larger lift cancels
Q2's own base-current drop.

Ladder current in the foot junctions
------------------------------------

The ladder current (0.1 to 0.45 mA) flows into the foot junctions besides the foot current, so
the foot runs above the stack's density. That gives +56 mV on Q1 at fast_hot and most of the
low-mode spread (6 % at tt, 9 % at slow_hot). This is only partly fixed: a stiffer ladder costs
foot headroom, and a weaker one costs current.

Output match for 27 mA
----------------------

The 0.45 nH shunt coil resonated only about 68 fF, while the 27 mA stack's top collector shows
about 106 fF, which left 45 - j13 ohm. The coil is now 0.33 nH, and the top collector sees 47.4
to 47.8 ohm with less than 4 ohm of reactance at every corner run.

A slow servo met the settling rule while off target
---------------------------------------------------

In the stack's block bench a slow servo ended levels at 26.45 mA, 2 % below its target, while
the current moved less than 0.5 % in the last 5 ns. The settling rule can pass a loop that
drifts slowly. The block bench's servo gain was raised threefold. In the whole amplifier the
loop's own figures (loop_high, loop_low) and stack_rise_pct show how far the current sits from
its target.

PAE at slow_hot
---------------

The first joined amplifier met every row but PAE at slow_hot: 6.38 % at 8.03 dBm of P1dB
(limit 7 %). At 3.0 V and 105 C the stack compresses on voltage before current. Q1 sat at
0.83 V DC against 0.98 V for Q2, because the foot current copy delivers only about 0.4 mA there,
so the replica's lift did not make up Q2's base-current drop across its 1.5 kohm feed. Each
attempt below was a `signoff sim` of large_high at slow_hot on the schematic.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - P1dB at slow_hot
     - PAE at slow_hot
   * - 1
     - cascode base feed 15 to 3 kohm (Qd1 Vce 0.54 to 0.73 V)
     - 8.17 dBm
     - 6.59 %
   * - 2
     - attempt 1, sense 7 to 3.5 ohm with the reference and compensation scaled
     - about 8.4 dBm (sweep read to 1 dB of compression)
     - not run to the end
   * - 3
     - attempt 2, Q2 follower emitter segment 900 to 450 ohm at 0.2 mA and its feed 600 to
       300 ohm, which brings Q1 to 0.94 V DC
     - 8.65 dBm
     - 7.35 %

Attempt 3 pushed the fast_cold peak of Q3 to 1.608 V, over the 1.6 V row. With the sense at
7 ohm it gave 6.96 % at slow_hot and 1.571 V at fast_cold, and with the sense at 5 ohm 7.20 %
and 1.591 V. The design keeps the 5 ohm sense, the 3 kohm cascode feed and the lower-impedance
Q2 feed. Both rows then hold, with 0.2 % and 9 mV of margin.

Loop operating point at fast_cold
---------------------------------

The loop bench's operating point of three macros failed at fast_cold ("timestep too small")
after the Q2 feed change, while every single-macro bench converged. A 1 Tohm shunt on every
node (rshunt) lets it converge; it leaks a few pA.

Via1 outside the ground strap of the drawn core
-----------------------------------------------

The first DRC of the drawn pa_stack gave four V1.c1 errors on the ground spine. The Metal1
strap from each damper stopped 0.5 um short of the far side of the spine's Via1 array. The
strap now runs the spine's full width, and DRC is clean.

Base feeds on a device's substrate ring
--------------------------------------

With the Q2 and Q3 feed resistors moved into the column of the cap tabs, DRC failed pSD.i,
Sal.c and the CntB rules there, and LVS failed. The npn13G2 PCell reaches 2.4 um past its
strips with Activ and pSD, and the column began inside it. The column now starts 0.6 um past
the last device's cell. The same run caught two V3.c1 errors where a Metal3 route stopped at
the centre of its Via3. The route now runs past the cut.

Too many fine levels in the stack bench
---------------------------------------

With fine 0.5 dB steps from 0.5 dB of compression to one level past 1 dB, the stack bench at
tt on the schematic took 13 levels, 7 of them fine, since the compression grew only from 0.52
to 1.07 dB over 2.5 dB of input. The bench now predicts the P1dB input from the last two
coarse levels, taking the compression as growing geometrically with the input level, and
starts the fine steps 1 dB below that. It took 11 levels at tt (4 fine) and gave the same
figures (P1dB 10.747 dBm, spread 0.83 %). A linear prediction would have put the first fine
level past P1dB.

Wiring at the upper bases of the drawn core
-------------------------------------------

The first extraction put 30 fF of wiring on b2 and 29 fF on b3, 10 fF of it to gnd on each.
Most of that came from the routes from the cap tabs to the ladder row, which carried the
bases. On b3 that is 13 % more than C3. The base feeds now stand next to the cap tabs, so the
routes carry the far side of each feed, and b2 and b3 see 6 and 5 fF to gnd. About 14 fF to
the emitter below remains on each, where the collector sheet of the level below crosses the
base bus. The stack bench, on the schematic and extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - schematic
     - first extraction
     - feeds at the tabs
   * - tt
     - spread at P1dB
     - 0.83 %
     - 3.38 %
     - 2.03 %
   * - tt
     - highest peak Vce up to P1dB
     - 1.403 V
     - 1.449 V
     - 1.431 V
   * - slow_hot
     - spread at P1dB
     - 2.35 %
     - 3.23 %
     - 2.05 %
   * - fast_cold
     - spread at P1dB
     - 7.08 %
     - 7.69 %
     - 7.57 %
   * - fast_cold
     - highest peak Vce up to P1dB
     - 1.591 V
     - 1.652 V
     - 1.633 V

The spread holds the 15 % of the specification at every corner. Q3's peak at fast_cold stays
over 1.6 V on the extracted core, 1.633 V against Q2's 1.554 V and Q1's 1.420 V. large_high at
fast_cold on the extracted core gives the same 1.6325 V, so vce_high misses there until C2
and C3 are set again on the extracted core.


Low-mode sweep start
--------------------

P1dB is read 1 dB below the first level's gain, and both sweeps started at -36 dBm. In low mode
at fast_cold the gain already fell 0.36 dB between -36 and -34 dBm (27.03 and 26.67 dB, against
27.61 dB from sp_low), so low mode's P1dB, balance and peaks were read at about 1.6 dB of
compression. Low mode now starts at -46 dBm, 12.5 dB below its P1dB input there, and the post
fails a sweep whose first two levels differ in gain by more than 0.05 dB. The first column is
the last whole `signoff run`, the second a `signoff sim`, both on the schematic.

.. list-table::
   :header-rows: 1

   * - large_low at fast_cold
     - start at -36 dBm
     - start at -46 dBm
   * - gain of the first level
     - 27.03 dB
     - 27.58 dB
   * - first two levels apart
     - 0.36 dB
     - 0.037 dB
   * - P1dB input
     - not printed
     - -33.5 dBm
   * - balance_low
     - 5.34 %
     - 5.61 %
   * - vce_low
     - 1.306 V
     - 1.301 V
   * - settle_low
     - 0.26 %
     - 0.46 %
   * - levels
     - not printed
     - 17

The first two levels agree to 0.037 dB against the 0.05 dB check, so the start has little
room at fast_cold. large_high at tt gave the same figures as before the decks shared one
sweep (P1dB 10.747 dBm, PAE 10.655 %, 20 levels).

Operating point from zero
-------------------------

Newton from an all-zero start drives the kit's HBT self-heating to a NaN temperature at every
corner in both modes, and each operating point was then found by dynamic gmin stepping alone. A
trial set of starting values on 21 bias nets broke that fallback at tt in sp_high (dynamic and
true gmin stepping, source stepping and the transient start all failed, "timestep too small" at
the driver reference npn), which is the fragility a collector-feed edit had shown at fast_cold.

The enabled benches now pull in starting values on 45 nets of the macro, taken from the typical
operating point of each mode and written relative to vdd where a net hangs from it. The table
gives what sp_high and sp_low needed in `signoff sim` on the schematic. Every figure is the same
as without the starting values.

.. list-table::
   :header-rows: 1

   * - corner
     - high mode
     - low mode
   * - tt
     - Newton alone
     - gmin stepping
   * - slow_cold
     - Newton alone
     - Newton alone
   * - fast_cold
     - Newton alone
     - Newton alone
   * - slow_hot
     - gmin stepping
     - gmin stepping
   * - fast_hot
     - gmin stepping
     - gmin stepping

With the driver's collector feed cut from 275 to 150 ohm as a temporary probe, sp_high at
fast_cold and at tt converged by Newton alone (gain 35.65 and 27.71 dB), where without the
starting values both needed gmin stepping. At the hot corners the HBTs' Vbe sits about 70 mV
under the typical values, which is enough to send Newton back to gmin stepping. The loop bench's
two probed copies have no starting values and still rest on gmin stepping.

Stack division out of phase (design-review row 15)
--------------------------------------------------

With 218 fF and 75 fF on the upper bases, each through a 40 ohm damper, the stack divided its
swing unequally and out of phase. large_high now prints each device's Vce fundamental at P1dB,
its deviation from the three-device mean, its phase against Q1 (negative lags), and every
device's DC and least Vce at P1dB. The first sweeps that printed them (`signoff sim` of
large_high on the schematic of commit c79e5c7):

.. list-table::
   :header-rows: 1

   * - corner
     - fundamental deviation, Q1 Q2 Q3
     - phase of Q2, Q3
     - DC Vce at P1dB
     - least Vce at P1dB
   * - tt
     - -15.7, -1.8, +17.5 %
     - -46.7, -48.5 deg
     - 1.081, 1.038, 0.947 V
     - 0.746, 0.635, 0.473 V
   * - slow_hot
     - +3.6, -4.6, +1.0 %
     - -57.1, -53.9 deg
     - 0.931, 0.918, 0.912 V
     - 0.613, 0.620, 0.595 V
   * - fast_cold
     - -32.6, -0.4, +33.0 %
     - -38.6, -44.7 deg
     - 1.147, 1.184, 1.042 V
     - 0.860, 0.750, 0.467 V

A base current of an upper device flows through its damper, and at 24 GHz that current is
mostly capacitive (the diffusion capacitance), so 40 ohm put a base voltage in quadrature with
the collector current: that set most of the 47 to 57 degrees of lag. A small-signal probe (an
.ac of the whole amplifier at the carrier, the kit's corners) swept C2, C3 and the dampers. With
no damper, or 5 ohm, the three swings come within 3 to 10 degrees at every corner, and the top
swing equals the sum of the device swings (0.997 to 1.000, against 0.90 to 0.95 before).

The amplitudes cannot be made equal at every corner with base capacitors alone. Q1's swing is
its collector current times the impedance at Q2's emitter, about 1/gm + tf/C2, and tf moves
with the corner, so Q1 takes more of the swing at slow_hot (+8 % small-signal) and less at
fast_cold (-18 %) for the same C2 (120 fF). A capacitor from each upper base to its emitter, to
dilute the corner's share of tf, made the phases worse (15 to 80 degrees) and was dropped. C2 and
C3 are set for the best worst case: 120 fF and 50 fF, each with a 5 ohm damper (the device names
stay; only values change).

The dampers' removal raised Q1's DC Vce under drive: with the Q2 follower's emitter segment cut to
250 ohm (attempt c1 below) the RF on b2 reached the follower and Q1's DC rose 0.05 V between the
first level and P1dB, which put Q1 at 1.689 V at fast_hot. A 1 pF bypass at the follower's
emitter (a probe only) moved that peak by 15 mV, so the segment went back to 450 ohm. The peaks at
3.6 V are then set by the DC division: the ladder taps now sit at 0.27 and 0.59 of the span above
the foot (730, 864 and 1106 ohm, 2.7 kohm as before). The span is 0.9 V at fast_hot, 0.66 V at
fast_cold and under 0.2 V at the slow corners, so the taps move Q1 and Q2 down and Q3 up where
the peaks are set and leave the slow corners nearly alone.

Each row below is a `signoff sim` of large_high on the schematic, unless it says probe (the
bench's own level, one transient at a fixed input in a copy of the deck, same corner files).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - corner
     - P1dB, PAE
     - highest peak
     - fundamental deviation, phase spread
   * - baseline
     - commit c79e5c7
     - slow_hot / fast_cold / tt
     - 8.56 dBm 7.20 % / 11.40 dBm 11.14 % / 10.75 dBm 10.65 %
     - 1.260 / 1.591 / 1.403 V
     - 4.6 % 57 deg / 33.0 % 45 deg / 17.5 % 49 deg
   * - probe a1
     - C2 110 fF, C3 50 fF, 5 ohm dampers, b1 damper 20 ohm
     - slow_hot
     - 8.75 dBm
     - 1.291 V (at 8.85 dBm out)
     - Q1 +20 %, 8 deg
   * - probe a2, a3
     - a1 with the b1 damper at 10 ohm, 5 ohm
     - slow_hot
     - 9.25, 9.47 dBm
     -
     -
   * - probe b1, b2, b3
     - C2/C3 130/55, 150/55, 150/62 fF, b1 damper 5 ohm
     - slow_hot
     - 9.62, 9.30, about 8.7 dBm (b3 read from two levels)
     - 
     - b3 equal to 1 % at 10.6 dBm out, with no more P1dB
   * - probe b1 at 3.15 V, b1 with 0 ohm at b1
     - supply raised 0.15 V at slow_hot's process and temperature; no b1 damper
     - slow_hot
     - 10.06, 9.73 dBm
     -
     -
   * - c1
     - C2 115 fF, C3 50 fF, 5 ohm dampers, b1 damper 10 ohm, follower emitter segment 250 ohm
     - slow_hot / fast_cold / fast_hot
     - 9.43 dBm 8.85 % / 11.63 dBm 11.75 % / 10.96 dBm 10.05 %
     - 1.384 / 1.579 / 1.689 V (Q1, over the 1.6 V row)
     - 19.3 % 14 deg / 9.1 % 2 deg / 7.3 % 4 deg
   * - e1
     - C2 120 fF, segment back to 450 ohm, ladder 1106, 864, 730 ohm
     - slow_hot / fast_cold / fast_hot
     - 9.26 dBm 8.52 % / 11.66 dBm 11.84 % / 10.98 dBm 10.10 %
     - 1.278 / 1.569 / 1.558 V
     - 15.0 % 14 deg / 11.3 % 1 deg / 6.5 % 5 deg
   * - e2 (commit 0812bd2)
     - e1 with the b1 damper at 5 ohm
     - slow_hot / fast_cold / fast_hot / tt / slow_cold
     - 9.46 dBm 8.98 % / 11.58 dBm 11.64 % / 10.85 dBm 9.82 % / 11.36 dBm 12.33 % / 11.30 dBm 13.71 %
     - 1.285 / 1.567 / 1.549 / 1.452 / 1.342 V
     - 15.3 % 14 deg / 11.7 % 2 deg / 6.1 % 4 deg / 5.3 % 7 deg / 3.3 % 8 deg

With e2, sp_high and sp_low give K of at least 19.7 and |delta| at most 0.907 from 1 to 60 GHz at
all five corners, and the loop bench 82 and 74 degrees of phase margin (fast_cold). A probe
transient kicked at b1, n1 and the top collector (5 mA for 15 ps each, trapezoidal, 0.5 ps
steps, 12 ns) decayed by more than 200 times at rfout at tt, slow_cold and fast_hot in high mode,
fast_cold in both modes and slow_hot and fast_hot in low mode. large_low at slow_hot: spread 3.96 %
(9.26 % before), highest peak 1.080 V.

The amplitude aim of 5 % is missed at slow_hot (15.3 %, Q1 high) and fast_cold (11.7 %, Q1 low);
the phase aim of 10 degrees is missed at slow_hot (14 degrees between Q2 and Q3).

Early compression at slow_hot (design-review row 19)
----------------------------------------------------

At slow_hot the stack compresses on the drive of the Q1 bases and on headroom, not on the
balance. The printed least Vce at P1dB were 0.60 to 0.62 V on all three devices at baseline, so
no one device saturated first, and an equal division (probe b3, all three within 1 %) gave no
more P1dB than an unequal one. What moved P1dB was the source impedance at the Q1 bases (the b1
damper 20, 10, 5 and 0 ohm gave 8.75, 9.25, 9.47 and 9.73 dBm in the probes) and the supply (0.15 V
more gave 0.44 dB). At 24 GHz Q1's input is mostly its diffusion capacitance, so from a resistive
source its collector current follows the base charge, and tf rises with current and falls with
Vce at 105 C. From a low impedance the base voltage is held and the current follows it instead.
The damper went from 20 to 5 ohm once the 40 ohm dampers on the upper bases were gone. Those had
also made the negative input resistance of the Q1 bases at the carrier: with the stack's b1
opened and driven through 100 pF (a probe .ac), Re(Zin) at 24 GHz is +0.42, +1.84 and +3.28 ohm at
fast_cold, tt and slow_hot, against -4.10, -2.39 and -0.50 ohm before. A negative region remains
from 7 to 22 GHz (-6.3 ohm at most, at 10 GHz and fast_cold, where the input reactance is -41 ohm
and the interstage's series capacitor adds about -84 ohm), against 10 to 40 GHz and -7.8 ohm before. The higher gain
(21.7 against 18.7 dB at slow_hot) also eases the driver: its cascode's least Vce at P1dB is
0.62 V against 0.62 V before, at 0.9 dB more output.

The remaining attempt moved DC from Q3 to Q1 at slow_hot, where Q1 takes the largest swing (+15 %)
and sits lowest at P1dB (0.56 V against 0.66 V for Q3). The Q2 and Q3 base feeds went from 300 to
100 ohm: the base currents, largest at slow_hot (beta near 240), then drop less, so Q1 gains about
25 mV there and Q3 loses as much, and at the fast corners the move is under 10 mV. The feeds stay
above five times the reactance of C2 and C3 together with the follower's emitter segment and the
tap.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - corner
     - P1dB, PAE
     - highest peak
     - fundamental deviation, phase spread
   * - e3
     - e2 with the Q2 and Q3 base feeds at 100 ohm
     - slow_hot / fast_hot
     - 9.62 dBm 9.31 % / 10.77 dBm 9.66 %
     - 1.330 / 1.568 V (Q1)
     - 15.7 % 10 deg / 4.8 % 2 deg
   * - probe e3 with 0.5 pF at the follower's emitter
     - a bypass at f2 stops the follower rectifying the RF that reaches it from b2
     - fast_hot, at -18 dBm (1 dB past P1dB)
     - 
     - Q1 1.615 against 1.690 V, Q2 1.551 against 1.479 V
     - not taken: Q2 sets the peak at fast_cold, and the rectification lowers it there

e3 lifts P1dB at slow_hot by 0.16 dB and PAE to 9.3 %, for 19 mV more on Q1 at fast_hot.

e3 at every corner (commit 5bbd9e8), each a `signoff sim` of large_high on the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB, PAE (before)
     - highest peak (before)
     - fundamental deviation Q1 Q2 Q3, phase of Q2 Q3
     - DC Vce at P1dB
     - least Vce at P1dB, stack; Qd2; follower
   * - slow_hot
     - 9.62 dBm 9.31 % (8.56 dBm 7.20 %)
     - 1.330 V (1.260)
     - +15.7, 0.0, -15.7 %; -8.4, +1.8 deg
     - 0.959, 0.896, 0.906 V
     - 0.592, 0.570, 0.629; 0.618; 0.326 V
   * - slow_cold
     - 11.34 dBm 13.84 %
     - 1.321 V
     - -0.1, +3.2, -3.1 %; -5.7, -1.3 deg
     - 0.924, 0.944, 0.890 V
     - 0.532, 0.523, 0.493; 0.580; 0.384 V
   * - tt
     - 11.34 dBm 12.28 % (10.75 dBm 10.65 %)
     - 1.480 V (1.403)
     - +1.5, +3.2, -4.7 %; -3.5, -1.0 deg
     - 1.099, 1.000, 0.967 V
     - 0.695, 0.572, 0.569; 0.713; 0.544 V
   * - fast_hot
     - 10.77 dBm 9.66 %
     - 1.568 V, Q1
     - +2.1, +2.8, -4.8 %; -1.1, -2.4 deg
     - 1.205, 1.082, 1.086 V
     - 0.822, 0.681, 0.709; 0.801; 0.845 V
   * - fast_cold
     - 11.51 dBm 11.44 % (11.40 dBm 11.14 %)
     - 1.546 V, Q2 (1.591)
     - -12.9, +4.6, +8.3 %; -0.9, -6.3 deg
     - 1.142, 1.143, 1.088 V
     - 0.786, 0.702, 0.623; 0.945; 0.811 V

The locked rows hold at every corner: balance at most 7.3 % (slow_hot), vce_high at most 1.568 V
(fast_hot), settle at most 0.488 % (fast_hot, against 0.465 % before). sp_high and sp_low: gain at
least 22.3 and 15.3 dB (slow_hot), K at least 18.5 and 32.4, |delta| at most 0.905 and 0.907. Loop
phase margin at least 82.6 and 74.3 degrees (fast_cold). The stretch rows moved: psat_high at
slow_hot 12.93 dBm (12.22 before, limit 13), AM-PM at P1dB 4.72 degrees at fast_cold (2.72 before,
limit 5).

Still missed against the aims: P1dB at slow_hot is 9.62 dBm (aim 10), the highest peak is 1.568 V
at fast_hot and 1.546 V at fast_cold (aim 1.55), and the swings at slow_hot and fast_cold differ
by 15.7 % and 12.9 % (aim 5 %), the corner spread of tf described above. The two fast corners
want Q1's DC moved opposite ways (fast_cold has room on Q1, fast_hot on Q2 and Q3), so the
ladder and the feeds trade one against the other; the sense rppd was left at 5 ohm, since its
headroom at 3.0 V (about 0.3 dB for 0.1 V) would come back as peak at 3.6 V. The follower's
least Vce at P1dB at slow_hot fell to 0.33 V (0.40 V before).

large_low with e3, each a `signoff sim` on the schematic: spread 4.37, 5.22, 2.20, 1.44 and 4.31 %
(slow_hot, slow_cold, tt, fast_hot, fast_cold; 9.26 % at slow_hot before), highest peak at most
1.433 V (fast_hot), settle at most 0.466 %. In low mode the stack's 4.5 mA gives a sixth of the
transconductance, so the base networks set for high mode divide the swing far from equally:
the printed fundamental deviation is 49 to 88 % and the phase spread 26 to 114 degrees, while the
peaks stay within 5.2 % because the swings are small against the DC. The same figures were not run
on the baseline in low mode.

The kicked transient of e2 was repeated on e3 (fast_cold both modes, fast_hot and slow_hot in high
mode): rfout decayed from 1 to 11 mV to under 20 uV in 10 ns at each. The fast_cold high-mode
operating point of that probe deck failed (NaN) without a 1 Tohm rshunt, as the loop bench's
did; with it the deck converged.

Q3 over 1.6 V on the extracted core
-----------------------------------

With C2 at 120 fF and C3 at 50 fF, set on the schematic, the extracted core put Q3 at 1.615 V
at fast_cold (Q1 1.436 V, Q2 1.526 V) while every other corner held. The drawn base wiring adds
about 22 fF to each upper base, part of it to gnd and part to the emitter below, and the swing
moved to Q3 (its fundamental 28 % over the mean, against 8 % on the schematic). We set C2 and
C3 again with the core extracted. Each row is a `signoff sim` of large_high with the extracted
pa_stack, the layout redrawn from the schematic's values.

.. list-table::
   :header-rows: 1

   * - attempt
     - C2, C3
     - fast_cold peak (Q1, Q2, Q3)
     - fast_hot peak (Q1, Q2, Q3)
     - settle at fast_hot
   * - before
     - 120, 50 fF
     - 1.436, 1.526, 1.615 V
     - 1.525, 1.420, 1.520 V
     - 0.400 %
   * - 1
     - 120, 40 fF
     - 1.456, 1.558, 1.561 V
     - 1.545, 1.449, 1.468 V
     - 0.495 %
   * - 2 (taken)
     - 105, 40 fF
     - 1.489, 1.529, 1.561 V
     - 1.578, 1.420, 1.469 V
     - 0.474 %
   * - 3
     - 110, 35 fF
     - 1.491, 1.559, 1.526 V
     - 1.579, 1.448, 1.437 V
     - 0.477 %

Attempt 1 gave the lowest worst peak, but its settling at fast_hot sat 5 thousandths under
the 0.5 % row, so we took attempt 2. With it the extracted core gives, at slow_hot, tt and
slow_cold, P1dB of 9.61, 11.55 and 11.48 dBm, PAE of 9.24, 12.85 and 14.26 % and highest peaks
of 1.337, 1.491 and 1.313 V. The highest peak of 1.578 V (Q1 at fast_hot) misses the 1.55 V
that we aimed at. Q1 takes the swing at fast_hot and Q3 at fast_cold, and the two corners want
C2 moved opposite ways.

Sweeps that started too close to the knee
-----------------------------------------

With C2 and C3 set on the extracted core, the clean-clone CI run of commit 9926db8 failed the
start check at fast_cold twice. large_low's gain moved 0.058 dB from -46 to -44 dBm and the
stack bench's 0.053 dB from -36 to -33 dBm, against 0.05 dB, since the higher gain there put the
P1dB input near -25 dBm in high mode, 11 dB above -36 dBm. large_high now starts at -38 dBm,
the stack bench at -39 dBm and large_low at -50 dBm, each at least 12 dB below its mode's lowest
P1dB input.

Q3 over 1.6 V at the passives_slow crossing
-------------------------------------------

`make crossings-large` on commit 27c1422 put Q3 at 1.640 V at P1dB at passives_slow (ff MOS,
bcs HBT, wcs rppd and cmim, 3.6 V, -40 C), with Q3's swing 24 % over the mean. The five corners
move the cmim and the HBT together, and the crossing pulls them apart: the larger C2 and C3 and
the shorter tf both move the swing up the stack. Not fixed yet. It stands in `signoff/pending`
with its figure, and doc/crossings.rst gives the other crossings.

Q3 tap for the passives_slow crossing
-------------------------------------

At passives_slow (ff MOS, bcs HBT, wcs rppd and cmim, 3.6 V, -40 C) Q3 peaked at 1.640 V at
P1dB on commit 27c1422, with Q1 at 1.457 V and Q2 at 1.540 V. C2 and C3 alone trade Q1 at
fast_hot against Q3 at the cold corners (see Q3 over 1.6 V on the extracted core), so we moved
DC instead.

Attempt 1 (commit ad996c4) moves the Q3 tap from 0.59 to 0.67 of the ladder span, with the
ladder at 890, 1080 and 730 ohm from lad to the foot (2.7 kohm as before, the Q2 tap unchanged).
At 3.6 V the span is 0.63 to 0.89 V, so the tap rises 50 to 70 mV, which takes that much DC from
Q3 and gives it to Q2, the device with DC to spare at every corner. The slow corners' span is
under 0.2 V, so they move by about 20 mV.

Each figure is from `signoff sim` of large_high with the extracted pa_stack and the other blocks
from their schematics. The rows before are the runs of commit 27c1422 (the clean-clone CI run
and `make crossings-large`), the rows after are runs of commit ad996c4.

.. list-table::
   :header-rows: 1

   * - corner
     - peak Vce Q1, Q2, Q3 before (V)
     - peak Vce Q1, Q2, Q3 after (V)
     - settling before, after (%)
   * - passives_slow
     - 1.457, 1.540, 1.640
     - 1.459, 1.592, 1.588
     - 0.34, 0.493
   * - fast_hot
     - 1.577, 1.420, 1.469
     - 1.580, 1.492, 1.394
     - 0.474, 0.481
   * - fast_cold
     - 1.487, 1.528, 1.559
     - 1.488, 1.580, 1.506
     - 0.440, 0.439

The swing division moved by less than a point (passives_slow fundamentals -23.5, -0.4 and
+23.9 % against the mean, fast_cold -14.4, 0.0 and +14.4 %), so each peak followed its DC one
for one. P1dB stayed within 0.02 dB at the three corners. At slow_hot P1dB went from 9.61 to 9.65 dBm, PAE
from 9.26 to 9.34 %, the spread from 8.40 to 9.24 % and the highest peak from 1.337 to 1.349 V.
large_low, extracted core, commit ad996c4, gave a spread of 8.72 % at fast_hot (1.06 % before)
and 7.89 % at slow_cold (5.63 % before), low-mode settling of 0.492 % at fast_hot (0.493 %
before), and the same highest peak of 1.420 V at fast_hot.

At tt, on commit c9df6bd (the same netlist with new comments), large_high gave 11.55 dBm,
12.84 % and peaks of 1.494, 1.388 and 1.339 V (11.54 dBm, 12.83 % and 1.490, 1.356 and 1.374 V
before), and at slow_cold 11.48 dBm, 14.26 % and 1.316, 1.305 and 1.288 V (11.48 dBm, 14.26 %
and 1.312, 1.302 and 1.294 V). large_low at fast_cold, same commit, gave a spread of 9.78 % (4.99 % before) and a highest peak of
1.351 V (1.329 V). The drawn core's own configuration (`signoff run`, commit c9df6bd) passed,
with no DRC error, LVS matched, the dropped-via fault caught and the stack bench at 11.54 dBm,
9.63 dBm and 11.83 dBm at tt, slow_hot and fast_cold. sp_high, loop, wake_high and quiet_high at
fast_cold and fast_hot (commit c9df6bd) all held. quiet_high at fast_hot gave a growth of 1.1e-4 against 9.0e-8
for the same bench on commit 27c1422. Both are under a nanovolt at the late window, near the
transient's numerical floor, and we did not look further.

The crossing now holds by 8 mV, with Q2 and Q3 within 4 mV of each other, so a plain DC move
has nothing left there: Q1 is the only device with margin at passives_slow (0.14 V), and Q1 sets
the peak at fast_hot. A further step needs swing or DC moved into Q1 at -40 C and out of it at
105 C.

A temperature coefficient in the ladder would do that, since taps that rise at -40 C and fall at
105 C move DC into Q1 cold and out of it hot. The specification's passives are cap_cmim and
rppd, so we did not draw rsil or rhigh. As an operating-point probe on the schematic (the
bench's supply and pins, op only), the top segment in rsil moved the DC of Q3 by -32 mV and of
Q1 by +16 mV at passives_slow, and Q1 by -18 mV at fast_hot. Within rppd and the HBT the same
probe found levers of about 10 mV. A follower at the stack's density (0.85 mA, which the loop
then takes from the stack) moved Q1's DC 10 mV more at -40 C than at 105 C, and a lower follower
current with a lower Q2 tap 6 mV, since the follower's Vbe deficit grows with temperature and
cancels most of it. A larger step likely needs base networks that track the HBT, as Crossings
(Large signal) says.

Foot current short at the slow corners
--------------------------------------

The foot's pmos copies hung from pgate, whose density (5 uA/um at 1 um) gives them 0.34 to 0.44 V
of saturation voltage. In high mode at 3.0 V the foot sits 0.19 to 0.32 V under vdd, and the
high-mode copy lost another 50 to 85 mV in its series switch, so the foot received 0.57 to 0.68 mA
of its 0.9 mA. We measured it with a .op of pa_top (extracted pa_stack, the other blocks from their
schematics) and a 0 V source in the foot.

The foot now has a mirror of its own. A three-unit nmos feed drives a pmos diode at 0.33 uA/um,
and the low and high copies share its gate at the same 1 um length. The mode switches the high
copy's gate (a pass switch from the diode, a pull-up to vdd in low mode and power-down), so no
switch carries the foot current. pgate keeps only the driver feed. With the full current the foot
rises to 0.10 V under vdd at slow_cold, where a copy keeps 0.93 of its current.

Attempt 1 (commit da31c4d) set the mirror at 0.5 uA/um with a two-unit feed. Attempt 2 (commit
c95d058, comments in 9bb3bd2) is the one above. Foot current in mA, .op at vdd 3.0 V (3.3 V at tt).

.. list-table::
   :header-rows: 1

   * - corner, mode
     - design
     - before (ca6b1d8)
     - attempt 1
     - attempt 2
     - vdd minus foot, before and attempt 2 (V)
   * - slow_cold, high
     - 0.9
     - 0.566
     - 0.819
     - 0.835
     - 0.188, 0.103
   * - slow_hot, high
     - 0.9
     - 0.679
     - 0.870
     - 0.876
     - 0.318, 0.204
   * - tt, high
     - 0.9
     - 0.875
     - 0.902
     - 0.903
     - 0.531, 0.523
   * - slow_cold, low
     - 0.15
     - 0.140
     - 0.148
     - 0.148
     - 0.323, 0.319
   * - slow_hot, low
     - 0.15
     - 0.146
     - 0.149
     - 0.150
     - 0.583, 0.581
   * - tt, low
     - 0.15
     - 0.149
     - 0.151
     - 0.151
     - 0.743, 0.742

Both attempts bring the foot within 10 % of its design current at these corners, attempt 2 with
7.2 % to spare at slow_cold. The 3600 um2 of gate slews at the wake in about 45 ns to within 5 %
of the foot current (slow_cold, high mode), and wake_high and wake_low stay well under 100 ns.

The restored current costs the large-signal rows. At slow_hot Q1's DC Vce rises from 0.963 to
1.017 V, while Q2 and Q3 fall to 0.883 and 0.859 V, and Q1's peak at P1dB moves from 1.337 to
1.423 V. The balance there rises from 8.40 to 14.93 %, against 15 %. At slow_cold the stack
current still moved 0.505 % over the last 5 ns of the level at -6 dBm, against 0.5 %. C2, C3 and
the ladder taps were set with the starved foot, so the slow corners' lift is now the design's
and the balance there no longer is. Not fixed. The next step is to set the taps and the lift
again with the full foot current, not to starve the foot.

Rows before and after, each a `signoff sim` of signoff/pa.toml with the extracted pa_stack. Short
benches before ran on ca6b1d8, after on 9bb3bd2 (attempt 2, same circuit as c95d058). large_high
before is the clean-clone run of 27c1422, whose circuits are those of ca6b1d8, and after ran on
c95d058. Wake rows of attempt 1 ran on da31c4d.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - before
     - attempt 1
     - attempt 2
   * - wake_high (ns)
     - slow_hot
     - 58.31
     - 60.90
     - 61.42
   * - wake_high (ns)
     - slow_cold
     - 32.60
     - 36.04
     - 36.34
   * - wake_high (ns)
     - tt
     - 29.17
     - 32.76
     - 33.63
   * - wake_low (ns)
     - slow_hot
     - 35.70
     - 45.71
     - 46.63
   * - wake_low (ns)
     - slow_cold
     - 42.95
     - 33.31
     - 34.17
   * - wake_low (ns)
     - tt
     - 40.51
     - 26.37
     - 28.94
   * - idd_high (mA)
     - tt
     - 33.48
     - 33.70
     - 33.81
   * - idd_low (mA)
     - tt
     - 10.32
     - 10.52
     - 10.62
   * - loop_high, loop_low (deg)
     - slow_cold
     - 113.0, 78.3
     - not run
     - 112.6, 78.2
   * - loop_high, loop_low (deg)
     - slow_hot
     - 113.5, 117.3
     - not run
     - 113.4, 117.3
   * - ipd (uA)
     - slow_hot
     - 0.0033
     - not run
     - 0.0101
   * - gain_high (dB)
     - slow_hot
     - 21.64
     - not run
     - 21.72
   * - k_high
     - tt
     - 52.37
     - not run
     - 55.60
   * - quiet_high growth
     - tt
     - 7.8e-08
     - not run
     - 7.5e-08
   * - p1db_high (dBm)
     - slow_hot
     - 9.61
     - not run
     - 9.75
   * - p1db_high (dBm)
     - slow_cold
     - 11.48
     - not run
     - 11.51
   * - pae_high (%)
     - slow_hot
     - 9.26
     - not run
     - 9.41
   * - pae_high (%)
     - slow_cold
     - 14.26
     - not run
     - 14.10
   * - balance_high (%)
     - slow_hot
     - 8.40
     - not run
     - 14.93
   * - balance_high (%)
     - slow_cold
     - under 8.40
     - not run
     - 5.19
   * - vce_high (V)
     - slow_hot
     - 1.337
     - not run
     - 1.423
   * - psat_high (dBm)
     - slow_hot
     - 12.99
     - not run
     - 13.11
   * - settle_high (%)
     - slow_hot
     - under 0.474
     - not run
     - 0.493
   * - settle_high (%)
     - slow_cold
     - under 0.474
     - not run
     - 0.505, missed

Before, the balance at slow_cold and the settling at either slow corner are bounded by the
run's worst figures (8.40 % at slow_hot, 0.474 % at fast_hot). sp_high, loop, off and quiet_high
also ran at the other two of slow_hot, slow_cold and tt, and moved as little as the rows above.

The product keeps the pmos copies of pgate. C2, C3 and the ladder taps are set with the current
that those copies give at each corner, so the shortfall at 3.0 V is part of that setting, and the
specification sets no figure on the foot current itself. A third attempt, the mirror above with
the taps and the replica's lift set again at full current, has not been made. Both attempts ran
before the Q3 tap moved to 0.67 of the span.

Model fault that ran past the time-out
--------------------------------------

The first candidate for the model's fault drew the output DC block at 2.5 um a side instead of
25 um (about 10 fF in series with the load). On a copy of the model bench as it stood at commit
0c6936b, at tt and beside other runs, the bench had not finished after signoff's 30 minutes for
one run, so the row gave no value. A fault caught by a time-out says nothing about the model, so
the fault is now the sense drawn at half width (tests/faults/sense_half_width.patch). With it
the stack current loop sets about 13.5 mA, and a `signoff sim` of the model bench at tt on a
patched copy of commit 1dd84ce took 9 minutes and gave a model P1dB of 4.50 dBm against 4.53 dBm
for the transistors, under the 8 dBm of model_p1db_tt.

CI over 30 minutes, and Psat read from an unsettled level
---------------------------------------------------------

The clean-clone `.ci/run` of commit 30ab6b7 took 2,115 s. Read from its run folders, a high-mode
sweep spent about half its time on the two levels past P1dB (48 ns each, the first of them run
at 24 ns and again at 48 ns), and every level started from the operating point without RF, so
the stack current loop's amplifier walked to its value under drive at every level (45 mV at
4 dB past P1dB at tt). A probe of that level (ngspice on the tt deck of the CI run of 30ab6b7,
extracted core) settled to 0.5 % in 5 ns only at 48 ns from the operating point, and in 24 ns when the
loop amplifier's output started at the level below's value.

The sweeps now start that node where the level below left it (an .ic that `alterparam` sets
before each level), start at 8 ns instead of 12 ns, and take one 8 dB step past the level that
passes 1.2 dB of compression instead of two 4 dB steps, starting it at 48 ns. The final level
is the same input as before, so Psat is read at the same drive. The model bench and the stack
bench share the settling include and start each level the same way.

`signoff sim` of each run on commit 1a7e491 with the change, beside a CI run and each other
(extracted core):

.. list-table::
   :header-rows: 1

   * - run
     - before (CI of 30ab6b7)
     - after
   * - large_high tt, P1dB / vce_max / Psat
     - 11.547 dBm / 1.4939 V / 14.166 dBm
     - 11.541 dBm / 1.4938 V / 14.163 dBm
   * - large_high fast_hot, P1dB / vce_max / Psat
     - 11.067 dBm / 1.5803 V / 14.183 dBm
     - 11.064 dBm / 1.5803 V / 14.182 dBm
   * - large_high slow_hot, P1dB / PAE / Psat
     - 9.659 dBm / 9.353 % / 13.025 dBm
     - 9.685 dBm / 9.377 % / 12.964 dBm
   * - large_low fast_cold, vce_max / spread
     - 1.3505 V / 9.79 %
     - 1.3508 V / 9.78 %
   * - model slow_cold, p1db_error_db
     - 0.135 dB
     - 0.163 dB
   * - time: large_high tt / fast_hot / slow_hot
     - 803 / 855 / 771 s, beside 13 other runs
     - 406 / 312 / 363 s, beside 5 to 8
   * - time: model slow_cold
     - 789 s
     - 596 s

Psat at slow_hot fell from 13.025 to 12.964 dBm, under its 13 dBm stretch row. Its last level,
at -1.5 dBm in, had been read at 24 ns from the operating point, where the stack current was
still falling within the 0.5 % that the settle row allows, so the output read 0.06 dB high.
Started from the level below's loop value and run 48 ns, the same level reads 12.964 dBm. The
output still rises 0.6 dB from -5.5 to -1.5 dBm there, so the figure is drive-limited rather
than saturated. The row is a stretch row and stays on signoff/pending with this figure; no
attempt at the circuit has been made for it.

Gear integration at 1 ps steps is also why the transient gain read under the .ac gain. At tt
the first level of large_high read 29.757 dB with gear at 1 ps, 28.931 dB with gear at 2 ps,
30.066 dB with trapezoidal integration at 1 ps and 29.846 dB with it at 2 ps, against 30.140 dB
from sp_high (probe runs of large_high on commit 1a7e491). Trapezoidal at 1 ps moved P1dB by
-0.06 dB, vce_max by -4.7 mV and PAE by -0.18 points against gear, and ran no faster. We keep
gear, which the tool notes give for the kit's MOS, and name the gap in the README.

The clean-clone `.ci/run` of commit a033e95, which holds the change, took 1,725 s against
2,115 s, with every configuration SIGNOFF PASS and Psat at slow_hot at 12.964 dBm as above.

Peaks at 0 dBm and into 2:1
---------------------------

The rugged bench (signoff/rugged.toml, benches/rugged.sp, since split in two decks) drives the whole amplifier in high
mode from 0 dBm available into 50 ohm and into 2:1 VSWR at 0, 45, 90, 270 and 315 degrees. Its
row, rugged_vce, holds every HBT to the specification's 1.6 V peak at fast_cold and fast_hot. The
design has no limit yet, and 0 dBm is about 25 dB past the P1dB input at fast_cold (-24.7 dBm)
and 20 dB past it at fast_hot (-19.9 dBm). Qd1's collector never rises above 0.41 to 0.53 V,
so the cascode Qd2 holds the rest of the driver's collector swing, and every stacked device
swings well past 1.6 V.

`signoff run signoff/rugged.toml -j 2` on commit 4c66c0d (extracted core) put vce_max_v at
3.011 V at fast_cold and 2.819 V at fast_hot, Qd2 into 2:1 at 90 degrees at both. Qd2 peaks
highest into every load at both corners. Among the stacked devices Q1 peaks at 2.15 to 2.49 V
and Q3 at up to 2.53 V (fast_cold, 2:1 at 45 degrees). The README gives every load's figures.
The run ended SIGNOFF FAIL, because signoff read signoff/pending at its start, before the row
was listed there.

The run took 67.1 CPU minutes at fast_cold and 40.5 at fast_hot, against about 25 for both
corners in the plan's CPU budget (Architecture, CPU budget). Nine of the twelve loads ran
to 48 ns, and a load that doubled ran again from its start.

No attempt at the circuit has been made. The row stays on signoff/pending until pa_detector
attenuates the RF ahead of Qd1 and lowers the stack loop's reference.

HBTs conducting over 1.6 V during the wake
------------------------------------------

In power-down Qd2 and Q3 hold the whole supply with their bases low. The wake benches saved
only currents, so nothing showed what each HBT saw while it woke. wake_edge.inc now records
every HBT's Vce and base-emitter voltage, and `measure.post wake` prints each device's highest Vce
while it carries more than 10 % of its settled current, and vce_on_max_v, the highest of all
(project rows vce_wake_high and vce_wake_low, at most 1.6 V). The current is read from the
base-emitter voltage, since the extracted core's devices are renumbered. Against the model's own
collector current on a schematic probe of wake_high and wake_low at fast_cold and fast_hot, this
reading gave 8 to 10 % where the model gave 10 %, and about 5 % for Q1 in high mode, where the
settled Vbe carries the emitter resistance drop.

Read on the wake records of commit 07a10fa (`signoff sim`, extracted core), the Q2 follower
and Qd2 passed 1.6 V at every corner in both modes, and Q3 in low mode at the fast corners.

- The ladder header closed in 0.3 ns. The Q2 tap lags lad by its 0.6 pF, so the follower
  charged b2 at 10 to 19 % of its current with 2.5 to 3.1 V across it, and in low mode Q3
  charged n2 with 2.8 to 2.9 V across it (10 % of 4.5 mA is 0.45 mA).
- The cascode base charged through 10 kohm and 3 kohm into 1.35 pF (17 ns) while Qd1 came up,
  and the feed carried too little current to bring the collector down, so Qd2 conducted with
  2.5 to 2.8 V across it. At a tenth of its current the feed drops 0.12 V, so Qd2 cannot wake
  under 1.6 V at 3.0 to 3.6 V unless other current flows in the feed.

Each attempt below ran wake_high and wake_low at the five corners (`signoff sim`, extracted
core). The figures are vce_on_max_v, worst device in parentheses.

.. list-table::
   :header-rows: 1

   * - run
     - 07a10fa
     - attempt 1
     - attempt 2
     - attempt 3
     - 4 um ramp, 6408550
     - final, 7825488
   * - wake_high tt
     - 2.824 (f2)
     - 2.753 (f2)
     - 2.838 (f2)
     - 1.375 (f2)
     - 1.221 (f2)
     - 1.226 (d2)
   * - wake_high slow_cold
     - 2.603 (d2)
     - 2.568 (f2)
     - 2.606 (f2)
     - 1.237 (f2)
     - 1.256 (d2)
     - 1.255 (d2)
   * - wake_high slow_hot
     - 2.518 (f2)
     - 2.483 (f2)
     - 1.949 (f2)
     - 1.186 (d2)
     - 1.212 (d2)
     - 1.216 (d2)
   * - wake_high fast_hot
     - 3.043 (f2)
     - 2.966 (f2)
     - 2.923 (f2)
     - 1.683 (f2)
     - 1.388 (f2)
     - 1.430 (d1)
   * - wake_high fast_cold
     - 3.112 (f2)
     - 3.048 (f2)
     - 3.141 (f2)
     - 1.610 (f2)
     - 1.463 (f2)
     - 1.406 (f2)
   * - wake_low tt
     - 2.846 (f2)
     - 2.756 (f2)
     - 2.852 (f2)
     - 1.510 (f2)
     - 1.230 (f2)
     - 1.340 (f2)
   * - wake_low slow_cold
     - 2.584 (d2)
     - 2.560 (f2)
     - 2.641 (f2)
     - 1.399 (f2)
     - 1.260 (d2)
     - 1.257 (d2)
   * - wake_low slow_hot
     - 2.559 (f2)
     - 2.523 (f2)
     - 2.387 (f2)
     - 1.386 (f2)
     - 1.224 (d2)
     - 1.234 (d2)
   * - wake_low fast_hot
     - 3.070 (f2)
     - 2.942 (f2)
     - 2.961 (f2)
     - 1.732 (f2)
     - 1.453 (f2)
     - 1.446 (f2)
   * - wake_low fast_cold
     - 3.102 (f2)
     - 3.029 (f2)
     - 3.147 (f2)
     - 1.556 (f2)
     - 1.477 (f2)
     - 1.396 (f2)

- Attempt 1: a 3 kohm RC on the header gate, a switched tenth of the cascode divider and a
  195 ohm feed bleed over the wake pulse, with Qd1 held off by it. The header still closed
  within 1 ns, and Qd1's base, slowed by the input DC block, came up only after the pulse, so
  the feed returned to vdd first. Q3 in low mode fell to 1.2 V, the rest barely moved.
- Attempt 2: two phases. Over the wake pulse a copy of pgate ramps lad, the cascode base is
  joined straight to its precharged feed and the feed is bled, while ready_b holds the stack
  current loop's amplifier and the follower low. ready_b then closes the header, and a second
  one-shot (preset) sets the follower gate. pgate itself comes up 5 to 10 ns after the edge, so
  the ramp barely started and the header still stepped lad by 2.7 V.
- Attempt 3: the ramp from a 4 um pmos on on_b, sized by its channel, with Qd1 no longer held
  and the bleed's gate charged over both pulses and left to decay in about 10 ns, so the bleed
  hands the feed over to Qd1. At the fast corners the ramp stalls where the ladder starts to
  conduct (2.4 V at fast_hot), and the header's last step put the follower at 1.68 to 1.73 V.
  An 8 um ramp raised the stall but put the follower at 1.94 V at fast_cold early in the ramp.
- The 4 um ramp with a 10 kohm RC on the header gate, which spreads the last step over about
  1 ns, kept every device under 1.48 V at the five corners, but the crossings run put the Q2
  follower at 1.605 V (wake_high) and 1.608 V (wake_low) at passives_slow, 2.5 ns after the
  edge, early in the ramp.
- Final: the ramp from a 3 um pmos. Every device stays under 1.45 V at the five corners, the Q2
  follower or Qd1 setting the figure at the fast corners and Qd2 at the slow ones. At the
  crossings (signoff/crossings.toml, same commit) the highest is 1.446 V (wake_low,
  passives_slow).

The wake is slower, since the stack starts only at the end of the wake pulse:

.. list-table::
   :header-rows: 1

   * - t_wake_ns
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - wake_high, 07a10fa
     - 29.2
     - 32.6
     - 58.3
     - 28.5
     - 30.2
   * - wake_high, 7825488
     - 45.1
     - 50.8
     - 72.6
     - 39.0
     - 32.2
   * - wake_low, 07a10fa
     - 40.5
     - 42.9
     - 35.7
     - 37.2
     - 35.8
   * - wake_low, 7825488
     - 43.3
     - 51.2
     - 60.9
     - 34.9
     - 33.1

The crossings' wake times rose from 28.8 to 51.7 ns to 36.9 to 57.4 ns. The off bench at fast_hot
gave 0.035 uA against 0.031 uA before (commit 7825488). On commit 6408550, sp_high at tt gave
30.131 dB of gain against 30.140 dB, and large_high at tt (`--samples 0`) P1dB 11.546 dBm, PAE
12.83 %, spread 6.20 % and vce_max 1.4941 V against 11.541 dBm, 12.81 %, 6.19 % and 1.4938 V.
On commit 897a8c8 the loop bench at tt gave 122.9 and 100.4 degrees of margin, and burst_high at
slow_hot, whose burst starts 100 ns after the edge, 19.983 dB of gain against 19.979 dB. The model
bench at tt on commit 186f962 gave p1db_error_db 0.038 dB and a model RF wake of 39.5 ns,
quiet_high at fast_cold a growth of 8.8e-08 and sp_low at tt 22.40 dB of gain.

Overdrive and 2:1 loads beyond P1dB
-----------------------------------

The landed design passed 1.6 V beyond P1dB and into 2:1 (README, Output detector).
Each attempt below is a probe level of the whole amplifier from the operating point, 40 ns at
1 ps with gear, extracted core and the other blocks from their schematics, run by hand from
the header of a `signoff sim` run folder. "Settled" is the highest peak Vce of any HBT over the
last 10 ns, "start" over the whole record. Loads are 50 ohm and 2:1 at 0 degrees (100 ohm),
90 degrees (40 + j30 ohm) and 270 degrees (40 - j30 ohm).

.. list-table::
   :header-rows: 1

   * - attempt (pa_detector)
     - case
     - settled peak
   * - none, landed design
     - fast_cold, -24.7 dBm, 50 / 0 / 90 degrees
     - Q2 1.581 / Q3 1.908 / Q2 1.617 V
   * - a: rectifiers on out and col, 0.4 V offset, one 60 um shunt at b, pull of a quarter of the detector current
     - fast_cold, 0 dBm, 50 ohm
     - Qd2 1.599, Q1 1.592 V, limit at its top (3.4 V)
   * - b: a second 60 um shunt at rfin, 0.5 V offset
     - fast_cold, 0 dBm, 50 / 0 degrees
     - 1.542 / Q3 1.740 V, limit at its top at 0 degrees
   * - c: both shunts 80 um, shunt cmim at b removed, pull of the whole detector current, 0.55 V offset
     - fast_cold, 0 dBm, 50 / 0 degrees
     - Q2 1.611 / Q2 1.595 V
   * - d: 0.52 V offset, pull of half the detector current
     - fast_cold, 0 dBm, 50 / 0 / 90 degrees
     - 1.532 / Q2 1.615 / 1.568 V
   * - e: pull of the whole detector current again (commit 12a23c9)
     - fast_cold 0 dBm, 0 / 270 degrees, fast_hot 0 dBm, 0 degrees / 50 ohm
     - 1.587 / 1.545 / 1.528 / 1.495 V

The first cycles of every 0 dBm probe still pass 1.6 V, up to 2.8 V at Qd2, because the source
starts at full amplitude from the operating point. The limit passes 0.6 V within 0.08 to 0.13 ns,
and the peaks fall under 1.6 V within 2 to 10 ns as the stack current loop follows.

With commit 12a23c9, large_high (`signoff sim ... --samples 0`, extracted core) read:

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB (dBm)
     - PAE (%)
     - spread (%)
     - highest peak at any level (V)
     - limit at P1dB (V)
   * - tt, landed / 12a23c9
     - 11.54 / 10.12
     - 12.81 / 10.27
     - 6.19 / 6.92
     - 1.76 / 1.559
     - 0.36
   * - slow_hot, landed / 12a23c9
     - 9.68 / 9.05
     - 9.38 / 8.51
     - 9.16 / 10.34
     - under 1.85 / 1.545
     - 0.22

Every row of the specification stays met, but the limit was not idle at P1dB. The pull on the
loop reference took the detector current from its first microamp, while the shunts stay off
under about 0.6 V of `limit`, so the stack current fell before P1dB. The stretch row psat_high
now reads 10.8 dBm at tt and 10.9 dBm at slow_hot, since the limit holds the output. The input
shunts' off capacitance took 2 dB of small-signal gain (sp_high, tt 27.98 dB, slow_hot 19.40 dB).

vdet read 0.3 to 0.4 V high and decayed at the sink's 10 mV/ns through each level: the follower
straight onto the hold cmim and the pin's 1 pF pumped its own hold node. A 500 ohm base stopper
and a 2 kohm resistor between a 100 fF hold node and the pin gave a settled vdet within 6 ns
(probe levels at tt, commit 89eb86e).

wake_high on commit 89eb86e read 77.2 ns at fast_cold and 82.9 ns at tt against 28 to 58 ns
before. The 0.94 pF coupling cmim of the shunt at b, returned through 20 kohm, held the driver
base down for 19 ns time constants after the enable edge. The return is now 2 kohm.

The pull on the loop reference then moved behind the shunts' threshold: an nmos on `limit` with
20 kohm in its source feeds a pmos mirror into the reference foot, so nothing is pulled while
`limit` is under about 0.6 V. Probe levels as above, fast_cold at 0 dBm:

.. list-table::
   :header-rows: 1

   * - attempt
     - 50 ohm
     - 0 degrees
     - 90 degrees
   * - g: pull mirror 1 to 1
     - 1.531 V
     - Q2 1.601 V, limit 3.24 V
     - 1.570 V
   * - h: pull mirror 1 to 4 (commit ee6fa04)
     - not run
     - 1.568 V, limit 1.67 V
     - not run

With h, fast_hot at 0 dBm read 1.507 V at 0 degrees and 1.502 V at 90 degrees. The limit bench
(signoff sim, commit ee6fa04) read a growth of 1.014 at fast_cold and 0.544 at tt. A 120 ns run
of the fast_cold deck showed why: `limit` settles within 30 ns and then keeps a cycle of about
16 ns and 11 mV, the stack current loop and the pull ringing against each other. large_high at
tt on the same commit read P1dB 10.22 dBm, PAE 9.40 %, every level under 1.578 V, vdet error
0.42 dB, and a stack current still moving 1.24 % over the last 5 ns of a level against the
0.5 % row.

i: pull mirror 1 to 2. large_high (`signoff sim ... --samples 0`, extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB (dBm)
     - PAE (%)
     - spread (%)
     - highest peak at any level (V)
     - vdet error (dB)
     - settle (%)
   * - tt
     - 10.21
     - 9.43
     - 5.52
     - 1.516
     - 0.42
     - 0.77
   * - slow_hot
     - 9.58
     - 9.02
     - 9.14
     - 1.498
     - 0.86
     - 0.32
   * - fast_hot
     - 5.50
     - 2.92
     - 7.15
     - 1.392
     - 5.30
     - 1.27

At fast_hot the limit engaged between -24 and -22 dBm in, at 0.6 V of output amplitude, so
P1dB missed the specification's 8 dBm. Probe levels at fast_hot and -22 dBm with one detector
coupled to gnd at a time showed the output detector alone trips there. The cause is the offset
sink: at 105 C the threshold node sits about 0.15 V over gnd, where the iref copy that sinks
the offset current is in triode, so the offset shrinks. The same sweep missed the settle row at
tt (0.77 %) and fast_hot (1.27 %). With i, fast_cold at 0 dBm read 1.574 V at 0 degrees and
Q2 1.612 V into 50 ohm, with `limit` held at 1.45 V.

k: the offset sink from a weak-inversion nmos mirror of its own, the offset 0.5 V and the pull
mirror back at 1 to 1. Probe levels as above: fast_hot at -20 dBm into 50 ohm keeps `limit` at
0.045 V with 0.93 V of output amplitude (the i design engaged at 0.6 V), fast_cold at 0 dBm
reads Q2 1.600 V at 0 degrees with `limit` at 3.28 V, near its top, and fast_hot at 0 dBm
reads Q1 1.531 V at 0 degrees. Into 50 ohm at fast_cold, the same design with a 0.52 V offset
read 1.534 V.

large_high at fast_hot on commit 73402b9 (`signoff sim ... --samples 0`, extracted core) read
P1dB 8.97 dBm, PAE at P1dB 6.35 % against the specification's 7 %, spread 6.73 %, every level
under 1.489 V, vdet error 3.33 dB and a stack current still moving 6.0 % over the last 5 ns of
the level where the limit engages (settle row 0.5 %). The limit still engages at fast_hot near
0.9 V of output amplitude, against about 1.1 V at fast_cold, between -20 and -19 dBm in, and
the stack current loop and the pull have not settled there within the level's 48 ns. The limit
bench on the same commit read a growth of 0.636 at fast_cold. These rows stay open: the
threshold's drift with temperature is not yet understood, and tt and slow_hot were not swept
again on this commit.

On commit 73402b9, wake_high read 38.1 ns at fast_cold and 40.8 ns at tt with the 2 kohm shunt
returns (77.2 and 82.9 ns with 20 kohm), idd 33.56 mA at tt, sp_high 27.55 dB at tt and 19.00 dB
at slow_hot with K at least 26.5, and off 0.034 uA at fast_hot (`signoff sim`, extracted core).

large_high on commit 73402b9 at tt and slow_hot (`signoff sim ... --samples 0`, extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - P1dB (dBm)
     - PAE (%)
     - spread (%)
     - highest peak at any level (V)
     - limit at P1dB (V)
     - vdet error (dB)
     - settle (%)
   * - tt
     - 11.33
     - 12.13
     - 6.33
     - 1.562
     - 0.53
     - 0.42
     - 0.93
   * - slow_hot
     - 9.63
     - 9.14
     - 9.22
     - 1.604
     - 0.00
     - 0.86
     - 0.23

The specification's P1dB, PAE and balance rows are met at both corners, within 0.05 dB of the
landed P1dB at slow_hot, where the limit is idle at P1dB. The last slow_hot level (1 dBm in)
puts one HBT at 1.604 V with `limit` at 0.69 V, under the shunts' full range, and the level
where the limit engages at tt moves 0.93 % over its last 5 ns.

The limit is not kept in the macro. Its off capacitance at the driver base cost 2 dB of
small-signal gain, PAE at P1dB at fast_hot fell under the specification's 7 %, the levels where
it engaged did not settle to 0.5 %, and the first nanoseconds of a full-drive burst still passed
1.6 V. Those are binding or project rows that the landed design meets, so the macro keeps the
vdet follower alone (pa_detector without the rectifiers, shunts and reference pull), and the
input match keeps its 50 fF shunt cmim. The threshold's move with temperature (near 1.1 V of
output amplitude at fast_cold and 0.9 V at fast_hot) was not explained in these runs, and a
limit that meets every row is still to be built.

Limit from lv nmos shunts at b and rfin
---------------------------------------

pa_detector now carries the limit (README, Output detector). Each attempt below was probed as
one level of the whole amplifier: the rugged_matched run folder of `signoff sim` (extracted core,
the other blocks from their schematics) with its .control part replaced by a 40 ns transient at
1 ps with gear from the operating point, the source at 0.63246 V peak (0 dBm available) from its
first cycle. "Settled" is the highest peak Vce of any HBT over the last 10 ns, "moved" the stack
current over the last 5 ns against the 5 ns before, "5-10 ns" the highest peak in that window of
the burst's start, and "0.6 V" the time at which `limit` first passes 0.6 V, about where the
shunts begin to conduct. Before any limit, the same probe read Qd2 2.981 V at fast_cold into
50 ohm, and at -19 dBm in Q1 1.619 V at fast_hot (11.68 dBm out) and Q2 1.648 V at fast_cold
(14.22 dBm out), so the fast corners reach 1.6 V near P1dB.

Rectifier alone. An npn13G2 rectifier on a cmim divider from out, its base 0.5 V under a matched
diode at 20 uA, both emitters on one diode-connected npn ("floor") so the offset sink keeps
0.5 V of headroom at 105 C, mirrored 1 to 1 into 12 kohm, probed with an ideal sine on out (ff,
-40 and 105 C, 15 ns): the gate node passes 0.45 V at 0.87 V of amplitude at -40 C and 0.93 V at
105 C. With the offset sink out of triode, the offset threshold moves 7 % over temperature, and
in the opposite sense from the previous attempts (near 1.1 V at fast_cold and 0.9 V at fast_hot),
which points at the triode sink of those attempts rather than at rppd or the VT terms. The
transfer was soft at 1 to 1: the rectifier ran at tens of microamps, where its diffusion
capacitance (about 5 fF at 0.5 mA peaks) loads the 19 fF coupling cmim. Higher mirror ratios let
it run at a few microamps.

.. list-table::
   :header-rows: 1

   * - attempt
     - case
     - settled (V)
     - limit (V)
     - out (dBm)
     - moved (%)
     - 5-10 ns (V)
     - 0.6 V (ns)
   * - l: out rectifier with its base at the floor (threshold a Vbe), 8 to 1 onto 24 kohm, 50 uA cap; 70 um lv nmos at b through 1 pF, 5 kohm return, 8 fF cmim left at b
     - fast_cold / fast_hot, 50 ohm
     - Qd2 1.668 / Q1 1.701
     - 1.057 / 1.075 (cap)
     - 14.42 / 12.77
     - 0.04 / 0.05
     - 2.46 / 1.71
     - 3.12 / 1.09
   * - m: 90 um through 1.5 pF, 2.5 kohm return, no cmim at b, gate 27 kohm
     - fast_cold / fast_hot, 50 ohm
     - Q2 1.617 / Q1 1.604
     - 1.184 / 1.087
     - 13.52 / 11.44
     - 0.11 / 0.08
     - 2.42 / 1.63
     - 3.08 / 1.38
   * - n: 100 um, out coupling 20.5 fF
     - fast_cold 50 ohm / 2:1 at 0, fast_hot 50 ohm
     - Q2 1.611 / Q3 2.036, Q1 1.585
     - 1.186 / 1.196, 1.061
     - 13.33 / 13.95, 11.14
     - 0.10 / 0.03, 0.08
     - 2.41 / 2.37, 1.65
     - 3.12 / 2.79, 1.55
   * - o: a col rectifier (base 0.32 V under the diode), 16 to 1 onto 6.75 kohm, 200 uA cap, 2 pF coupling with 2 kohm return
     - fast_cold / fast_hot, 50 ohm
     - Q2 1.602 / Q1 1.588
     - 1.177 / 0.984
     - 12.99 / 11.19
     - 0.02 / 0.01
     - 1.60 / 1.59
     - 0.30 / 0.35
   * - p: a 40 um lv nmos at rfin on the same gate
     - fast_cold 50 ohm / 2:1 at 0, fast_hot 2:1 at 0
     - Q2 1.618 / Q3 1.686, Q2 1.524
     - 0.796 / 0.919, 0.823
     - 12.17 / 8.65, 7.54
     - 0.71 / 0.01, 0.04
     - 1.62 / 1.69, 1.53
     - 0.47 / 0.47, 0.51
   * - q: out rectifier 0.88 V under the diode (fixed threshold), 30 uA dead-zone sink on the gates, 7.5 kohm
     - fast_cold 50 ohm / 2:1 at 0, fast_hot 50 ohm
     - Q2 1.606 / Q2 1.655, Q1 1.637
     - 0.809 / 0.917, 0.661
     - 11.77 / 8.73, 11.89
     - 0.07 / 0.04, 0.05
     - 1.73 / 1.66, 1.66
     - 0.63 / 0.59, 0.68
   * - r: offset 0.79 V
     - as q
     - Q2 1.578 / Q2 1.605, Q1 1.579
     - 0.831 / 0.938, 0.691
     - 11.02 / 7.91, 11.03
     - 0.89 / 0.45, 0.06
     - 1.63 / 1.61, 1.60
     - 0.63 / 0.59, 0.68
   * - s: mirror 8 to 1, offset 0.77 V (commit 8512754)
     - as q
     - Q2 1.588 / Q2 1.611, Q1 1.593
     - 0.839 / 0.942, 0.689
     - 10.82 / 7.91, 11.09
     - 0.10 / 0.39, 0.04
     - 2.39 / 2.34, 1.61
     - 3.16 / 3.12, 1.00
   * - t: 1 pF coupling (wake), 60 um at rfin, feed bleed 20 ns
     - fast_cold 2:1 at 0 / fast_hot 50 ohm
     - Q2 1.601 / Q1 1.603
     - 0.914 / 0.667
     - 7.90 / 10.95
     - 0.04 / 0.57
     - 2.29 / 1.61
     - 3.16 / 1.05
   * - u: offset 0.75 V, 0.5 pF cmim on the gates (commit 5d4330a)
     - as q
     - Q2 1.553 / Q2 1.580, Q1 1.571
     - 0.833 / 0.948, 0.695
     - 10.89 / 7.71, 10.88
     - 0.04 / 0.07, 0.08
     - 2.64 / 2.60, 2.35
     - 4.45 / 4.24, 3.74

What each step found:

- l to n: one shunt at b is not enough. With the gate at its cap, 100 um of lv nmos through
  1.5 pF leaves about -j4.4 + 6 ohm at b, and the peaks stay at 1.61 V at fast_cold into 50 ohm
  and 2.04 V (Q3) into 100 ohm, where the same drive puts 1.5 times the voltage on out. The
  threshold on a Vbe fell too steeply with temperature: the devices at fast_cold tolerate 1.50 V
  on out into 50 ohm but only about 1.25 V into 100 ohm.
- o: a col rectifier and a faster drive (200 uA onto the gates) cut the time to 0.6 V from 3 ns
  to 0.3 ns, and the peaks of the burst's start from 2.4 V to 1.6 V by 2 ns. Without it, Qd2's
  base current pulls the cascode base down in the first nanoseconds, Qd1 saturates (mid at
  0.44 V), and Qd2 then stays over 2 V for 20 ns while the 3 kohm cascode feed recharges 1.35 pF.
- p: the rfin shunt gives about 8 dB more once b is held low, since rfin then sees the series arm
  (about j86 ohm), but the gate now regulates on the steep part of both shunts, the loop gain
  rises, and the waveform carries more harmonics, so a peak of 1.6 V comes at less fundamental.
- q to u: a fixed offset puts the threshold at the same peak on out at both corners. r, with the
  16 to 1 mirror, rang at about 250 MHz at fast_cold (0.89 %), s at 8 to 1 settled but the start
  slowed to 3 ns; t rang at 1.3 GHz at fast_hot (0.57 %, `limit` moving 20 mV in 0.75 ns); u
  settles at every probed case and holds every settled peak under 1.6 V, but the 0.5 pF that
  stops the ring slows the start to about 4 ns, and the burst's start again passes 1.6 V (2.35
  to 2.64 V in 5 to 10 ns, under 1.6 V after 18 to 24 ns) by the cascode-base mechanism of o.

Wake: with 2 pF of shunt coupling (design s), wake_high at tt read Qd2 1.812 V while conducting
(the landed design 1.226 V) and 58.6 ns: the coupling cmim, charged through Qd1's 1 kohm base
feed, held b 0.03 to 0.06 V under vbd1 from 20 to 35 ns after the edge, so Qd1's current came
up after the feed bleed had let go and Qd2 conducted with col at 3.1 V. A bleed gate of 0.3 pF
(20 ns decay) brought tt to 1.472 V but fast_cold still read Qd2 1.847 V; with 1 pF of coupling
fast_cold read 1.514 V (Q2 follower) and 37.7 ns (`signoff sim`, circuits between commits
8512754 and 5d4330a, extracted core). `limit` stays under 10 mV through the whole wake, so the
limit does not engage on it.

Design u is the one in the macro. `signoff sim` on commit 5d4330a (`--samples 0`, extracted core)
reads rugged_vce_matched 1.580 V at fast_cold (Q2, 2:1 at 0 degrees) and 1.570 V at fast_hot (Q1,
50 ohm), rugged_vce_reactive 1.580 V at fast_cold (Q2, 2:1 at 315 degrees) and 1.539 V at
fast_hot (Q1, 2:1 at 90 degrees), every load settled under 0.25 %. large_high reads P1dB
10.00 dBm, PAE 8.02 %, settle 0.42 % and every level under 1.550 V at fast_hot, and 9.63 dBm,
9.20 %, 0.18 % and 1.559 V at slow_hot; at tt 11.20 dBm, 11.70 %, 0.39 % and 1.497 V, and at fast_cold 10.43 dBm, 8.87 %, 0.22 % and 1.556 V, so vce_sweep_high is met at these four corners; sp_high reads 29.28 dB at tt and 20.80 dB at
slow_hot (K at least 42), 0.5 and 0.86 dB under the landed design: the shunts' off capacitance
(63 fF at b through 1 pF, 38 fF at rfin) is 10 fF more at b than the cmim it replaced, and the
rfin shunt is new. wake_high reads 71.6 ns at slow_hot and at most 1.514 V while conducting (Q2
follower, fast_cold); the idle current at tt is 33.60 mA and the power-down current at fast_hot
0.037 uA. The stack current loop bench reads 122.96 degrees at tt and 83.32 at fast_cold in high mode (the limit idle).
drive_wake_high at fast_cold reads 2.157 V (Q1) against 2.451 V for the landed design and
stays missed: every device is at or under 1.55 V from 40 ns after the edge, but Q1 reaches
2.16 V and Qd2 1.93 V 20 to 25 ns after it, as the stack comes up under full drive before the
limit has engaged; it is the burst-start problem below. Not run: drive_wake_high at the other
corners, large_low, the low-mode rugged cases and the crossings.

Open: the start of a full-drive burst (target: act within the first nanoseconds). The faster
drive of o (0.3 ns to 0.6 V, every peak under 1.6 V by 3 ns) rang once the rfin shunt raised the
loop gain; a drive that is fast to attack and slow in its small-signal loop, for example a
16 to 1 copy for the attack and a slower path that sets the level, or a clamp on the cascode
base so that Qd2's base current cannot pull it down, is the next attempt. The gain given up to
the off capacitance could be taken back by trimming the rfin shunt and returning some of the
b shunt's width to the match.

Burst start: a limit preset from the enable edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

drive_wake_high with design u still passed 1.6 V, since the detector sees no drive until Qd1's
current comes up, about 20 ns after the enable edge at fast_cold, and its gate then needs about
4 ns at the 200 uA cap to reach 0.6 V. We did not make the detector faster. The attempts below
hold the gates from the enable edge instead, and hand the level over to the rectifiers once the
driver and the stack are up. pa_detector gains two ports, wake and preset, from pa_ctrl (pa_top,
benches/loop.sp, model_probed.inc and model_stack.inc carry them).

Probe deck: the drive_wake deck (0 dBm source, en at 4 ns) with a 50 to 70 ns record at 1 ps,
the extracted pa_stack of the drive_wake_high run folder of `signoff sim` and the other blocks
from the worktree's schematics, `limit`, the cascode base and col added to the record. "Highest"
is the highest Vce of any HBT while it carries more than 10 % of its settled current, as
`measure.post drive` reads it, but with the settled current from the record's last 8 ns, so
some figures fall on the wake's own Q2 follower peak (10 to 12 ns, the same as in wake_high).
"Time" is from the enable edge (en at half the supply), and "0.6 V" the time from the edge at
which `limit` first passes 0.6 V. The edge is at 4.57 ns.

.. list-table::
   :header-rows: 1

   * - attempt, commit
     - bench, corner
     - highest (V), device, time (ns)
     - 0.6 V (ns)
     - gate while held (V)
   * - u (a18608b), probe
     - high, fast_cold
     - 2.157, Q1, 22.9 (Qd2 1.921)
     - 24.99
     - no preset
   * - u (a18608b), probe
     - high, slow_cold
     - 2.116, Qd2, 49.0
     - 44.62
     - no preset
   * - v1: a pmos switch from vdd through 15 kohm onto `limit` over the wake and preset pulses (not committed)
     - high, fast_cold
     - 1.801, Q1, 21.7
     - 2.70
     - 0.97
   * - v (0fec226): a 0.3 pF, 50 kohm timer keeps the switch closed about 14 ns past the preset pulse
     - high, fast_cold / fast_hot; low, fast_cold
     - 1.574, Q2, 31.1 / 1.744, Q1, 31.8 / 1.740, Q3, 30.2
     - 3.61 / 4.40 / 3.61
     - 0.97 / 0.93 / 0.97
   * - w1: the switch replaced by a 1 pF, 100 kohm hold node (100 ns) driving `limit` through a 2 um hv nmos follower and 10 kohm (not committed)
     - high, fast_cold / fast_hot; low, fast_cold
     - 1.560, Qd2, 27.0 / 1.574, Q1, 30.4 / 1.575, Qd2, 27.2
     - 5.30 / 6.97 / 5.30
     - 0.80 / 0.74 / 0.80
   * - w (dd77f64): a 10 um follower and 8.2 kohm
     - high, fast_cold / fast_hot; low, fast_cold
     - 1.514, Q2 follower, 10.6 / 1.518, Q1, 41.4 / 1.547, Qd2, 27.1
     - 4.27 / 5.23 / 4.27
     - 1.02 / 1.01 / 1.02
   * - w (dd77f64)
     - high, slow_cold
     - 1.767, Qd2, 45.4
     - 10.76
     - 0.69
   * - x (66849b4): the timer of v keeps the hold node of w at vdd about 14 ns past the preset pulse, follower resistor 6.5 kohm
     - high, slow_cold / fast_hot / fast_cold
     - 1.251, Qd2, 30.1 / 1.499, Q2 follower, 11.6 / 1.514, Q2 follower, 10.6
     - 7.02 / 4.11 / 3.32
     - 0.79 / 1.13 / 1.14

What each step found:

- v1: the held gates keep every device under 1.6 V until the pulses end (about 18 ns at
  fast_cold), but Qd1's current comes up about 20 ns after the edge, after the gates have let go.
- v: with the switch held 14 ns longer the stack comes up under the held shunts, but at the
  switch's opening the gates fall at 0.15 to 0.19 V/ns on 7.5 kohm and 1 pF, while the
  rectifiers, idle as long as the shunts hold the drive down, come on only once the gates have
  passed their settled level: at fast_hot `limit` fell to 0.611 V against its settled 0.695 V,
  1.5 ns after the opening, and Q1 read 1.77 V. The limit is steep there, about 0.13 V of Q1's
  peak for 20 mV of gate.
- w: a follower from a slowly decaying hold node lets the gates pass their settled level at
  about 12 mV/ns, and the rectifiers take the level over without a dip at fast_cold and fast_hot.
  The follower only sources current, so it adds no load to the gate node once the hold node is
  down, and the detector's own loop (7.5 kohm, 1 pF) is the one of design u. The held level,
  vdd less the follower's Vgs on a divider of the follower resistor and 7.5 kohm, spans about
  1.0 V at 3.6 V to 0.69 V at 3.0 V and -40 C, since Vgs is highest at ss and -40 C.
- w at slow_cold: the held gates (0.69 V) are under the level that the detector settles at
  there (0.71 V), and they go on falling while the stack is still coming up (its wake takes about
  50 ns at slow_cold). From about 30 ns after the edge the driver is overdriven: Qd1's mean
  current rises, col sags through the 275 ohm feed (col's peak from 2.18 to 1.36 V), Qd2
  saturates and its base current pulls the cascode base from 1.71 to 1.40 V. The rectifiers see
  none of it, since col's swing is clipped and out is still small, and when they engage (42 ns)
  col comes back within a nanosecond while the cascode base is still low, so Qd2 reads 1.77 V.
  Design u does the same at slow_cold (cascode base down to 1.07 V, Qd2 2.116 V 49 ns after
  the edge), while the landed design without a limit read 1.531 V there: without a limit the
  sag is never relieved, so there is no recovery spike.
- x: the timer holds the gates flat until about 14 ns past the preset pulse and the 6.5 kohm
  follower resistor raises the held level to 0.79 V at slow_cold, over the detector's level
  there, so the driver is never overdriven while the stack comes up. The held level is 1.13 V at
  fast_hot and 1.14 V at fast_cold, under the 1.2 V that the gates are kept within.

`signoff sim signoff/pa.toml BENCH --corner CORNER --samples 0 -j 1` (extracted core), the
highest Vce while conducting with the device and its time from the edge where it misses:

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - drive_wake_high, design u (5d4330a, README)
     -
     -
     -
     -
     - 2.157
   * - drive_wake_high, w (dd77f64)
     - 1.414
     - 1.767 (Qd2, 45.4 ns)
     - 1.508
     - 1.537
     - 1.514
   * - drive_wake_low, w (dd77f64)
     - 1.399
     - 1.898 (Qd2)
     - 1.473
     - 1.491
     - 1.547
   * - drive_wake_high, x (66849b4)
     - 1.402
     - 1.252
     - 1.491
     - 1.537
     - 1.514
   * - drive_wake_low, x (66849b4)
     - 1.399
     - 1.751 (Qd2, 66.9 ns)
     - 1.416
     - 1.492
     - 1.540

At fast_hot and fast_cold the highest figures of w and x are the settled peak (Q1 at fast_hot)
and the wake's own Q2 follower peak (1.514 V, 10.6 ns, as wake_high reads); drive_wake_low at
fast_cold reads Qd2 1.540 V while the driver comes up under the held gates.

x at slow_cold in low mode: the gates are held over the stack's wake as in high mode, but during
the handover, 60 to 68 ns after the edge, Qd1's Vce falls from 0.85 to 0.66 V and Qd2 reads
1.751 V at 66.9 ns, the signature of the sag above: in low mode out carries too little swing for
the out rectifier, and the col rectifier does not see Qd1's mean current rise, so the rectifiers
come on only after the cascode base has been pulled down. What would mend it, not tried: a clamp
on the cascode base that supplies Qd2's base current, so that col's recovery finds the base at
its level, or a sense of the driver's overdrive in its DC (the drop across the 275 ohm feed)
rather than in col's swing.

Other benches on x (66849b4), `signoff sim` (extracted core): large_high at fast_hot reads P1dB
9.9997 dBm, PAE 8.024 %, settle 0.426 % and every level at or under 1.550 V, at fast_cold
10.431 dBm, 8.873 %, 0.225 % and 1.552 V, the figures of w (dd77f64) to the third decimal, since
the preset is idle from the operating point; large_low at fast_cold reads every level at or under
1.378 V and settle 0.152 %. wake_high at fast_cold reads 30.70 ns and 1.513 V (Q2 follower),
wake_low at fast_cold 38.44 ns and 1.505 V (Qd2), against 32.2 ns, 1.406 V and 33.1 ns, 1.396 V
for the landed design; design u's wake_low was not run. burst_high reads 28.17 dB at fast_hot:
the hold node is still decaying 100 ns after the edge, and `limit` sits at 0.31 to 0.33 V
during the burst, where design u rests at 0 V and reads 29.64 dB (probe: the burst_high run
folder of x at fast_hot with `limit` added to the record, and the same deck with the cells of
a18608b), so the preset is not yet idle at small drive when the burst starts. At slow_hot
burst_high reads 18.66 dB and at tt 27.29 dB, against 19.11 and 27.48 dB for w (dd77f64) and
19.93 and 28.31 dB for the landed design (clean-clone .ci/run of dadea26). large_low at fast_hot
reads every level at or under 1.452 V and settle 0.443 %; wake_high at slow_hot 71.97 ns and
1.174 V, wake_low at slow_hot 58.96 ns and 1.290 V; loop at tt 122.96 degrees (high) and 100.42
(low); sp_high at slow_hot 20.80 dB and K at least 105.5; the power-down current at fast_hot
0.038 uA. Not run on x: the model bench, the rugged decks, the crossings, sp_low, quiet_high,
quiet_low, large_high at tt, slow_hot and slow_cold, large_low at tt, slow_hot and slow_cold, and
a 0 dBm burst that starts while the macro is already on (the detector and its 4 ns attack are
those of design u, so we expect it to read as u did: 2.35 to 2.64 V 5 to 10 ns into the burst).

`limit` first passes 0.6 V, from the enable edge, with x (probe deck, 25 to 70 ns records): 3.32 ns
at fast_cold, 4.11 ns at fast_hot, 5.15 ns at tt, 7.02 ns at slow_cold (the same in low mode) and
8.76 ns at slow_hot, while the gates are held at 1.14, 1.13, 0.97, 0.79 and 0.78 V. Design u's
gate passed 0.6 V 25.0 ns after the edge at fast_cold and 44.6 ns at slow_cold, a few ns after
Qd1's current came up under the drive.

Rugged bench as the critical path of CI
---------------------------------------

The six-load rugged deck ran 67 CPU minutes at fast_cold in one run (commit 4c66c0d), longer
than the whole of CI before it. The loads now sit in two decks of three (rugged_matched and
rugged_reactive) that share benches/rugged.inc, so a corner's halves run side by side, and
signoff/rugged.toml runs on four cores. Each deck's first load starts from the operating point
and runs 48 ns, so the two decks together simulate one first load more than the single deck
did. The settling rule and the loads are unchanged.

A level that doubled ran again from its start, so a load that needed 48 ns simulated 16, 32
and 48 ns. benches/level_settle.inc now runs one transient to 48 ns with `stop when` at each
length that the rule reaches and `resume` after a level that has not settled, which serves the
sweeps, the stack bench and the model's levels as well. large_high at tt gave the figures of
before (P1dB 11.60 dBm, PAE 12.95 %, highest peak of any level 1.771 V, vdet error 0.46 dB)
in 7.8 CPU minutes (`signoff sim signoff/pa.toml large_high --corner tt --samples 0` on
commit a0f3f6f, extracted core). At 0 dBm the loads do not settle within 48 ns, so the saving
is small there: benches/rugged_matched.sp at fast_cold still took 25.0 CPU minutes. The rugged
configuration therefore moved to runs/rugged.toml, run by `make rugged` outside CI.

vdet against the transfer formula
---------------------------------

The first pa_detector (a follower on 15 fF over 10 fF from out, 20 uA, its collector on vdd, a
reference diode on 15 kohm, a 2 kohm pin resistor) read the high-mode output within 0.13 to
0.49 dB at tt and the cold corners but 1.12 dB at slow_hot and 2.50 dB at fast_hot, and low mode
not at all (clean-clone .ci/run of commit a146adb). Operating points at every corner (commit
897c6cf) showed two causes beside the fixed VT. The follower ran at 2.9 to 3.2 V of Vce, and
its avalanche current left its base 13 mV (slow_cold) to 77 mV (fast_hot) over the reference
diode, so vdet rested at 0.329 to 0.409 V against V_ZERO = 0.352 V. The reference level itself,
20 uA on 15 kohm of rppd, moved from 0.297 to 0.353 V. The sink, an iref copy at 1.2 V of gate
drive, also had no headroom left at 0.3 V.

Probes of the detector alone (an ideal 24.125 GHz drive at out, the whole amplifier without RF,
each level held 16 ns after 10 ns at rest) read the attempts below. The formula's K and V_ZERO
were fitted at tt on the probe levels of each attempt, and the error is at 0.3 V of out
amplitude, about 10 dB under the lowest P1dB.

.. list-table::
   :header-rows: 1

   * - attempt
     - vdet with no RF, tt / range over the corners
     - error at 0.3 V, worst corners
   * - a: cascode on the follower, its own nmos sink at 20 uA, reference at 0.15 V, 2 kohm to the pin
     - 0.149 / 0.136 to 0.163 V, base within 1.4 mV of the reference diode
     - not read: vdet still moved 2.5 to 7 mV in 2 ns at 14 ns after a step
   * - b: 100 uA in both branches, 500 ohm to the pin, 15 fF onto the base alone, reference at 0.15 V
     - 0.158 / 0.144 to 0.171 V
     - +0.73 dB slow_cold, -0.70 dB fast_hot
   * - c: reference at 0.12 V, 18 fF (commit fbe846a)
     - 0.128 / 0.118 to 0.139 V
     - +0.58 dB slow_cold, -0.52 dB fast_hot

In a the pin's 1 pF settled through 2 kohm and the follower's VT / 20 uA, about 3.3 ns, while a
sweep level may last 8 ns from the operating point. At 100 uA and 500 ohm it settles in about
0.8 ns and moved under 1 mV between 8 and 16 ns up to 0.9 V of amplitude (2 mV at 1.25 V). What is left in b and c
is the reference level, iref times an rppd, which moves about 10 % over the corners. It reads
high at the slow corners and low at the fast ones, and a lower level with a larger K shrinks it.
The rppd's rise with temperature partly offsets the fixed VT.

With c, K = 0.621 and V_ZERO = 0.120 V were read once from two whole-amplifier tt probe levels
in high mode (-28 and -17.5 dBm in, 24 ns each). `signoff sim` of large_high and large_low at
every corner on commit fbe846a (extracted core) read:

.. list-table::
   :header-rows: 1

   * - vdet_error (dB)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - high, a146adb
     - 0.46
     - 0.49
     - 1.12
     - 2.50
     - 0.13
   * - high, fbe846a
     - 0.07
     - 0.28
     - 0.44
     - 0.29
     - 0.42
   * - low, a146adb
     - 0.81
     - no reading
     - 12.3
     - 15.0
     - no reading
   * - low, fbe846a
     - 2.59
     - 5.24
     - 6.74
     - 1.48
     - 1.20

Low mode stays unmet. Its output from 10 dB under P1dB (about -18 dBm, 0.04 V) gives K A / VT of
about 1, the square-law part of the transfer, where the reading moves as 1/T and a fixed VT is
1.1 dB off at -40 C and 1.0 dB at 105 C from that alone. The signal there is about 6 mV, while the rest
level moves 10 mV over the corners. A coupling switched by mode cannot mend it, since even the
whole of out on the base gives K A / VT of only 1.5. It needs an RF gain of about 5 ahead of the
follower in low mode that holds to a few percent over temperature, and an output referenced to
the matched reference branch rather than to iref times an rppd. Neither has been attempted.

Cascoded follower and the loop bench's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench (three macros in one deck: xdut with the starting values of
benches/operating_point.inc, and the probed copies xhigh and xlow without them) stopped at its
operating point at tt with the follower of commit fbe846a ("timestep too small" after dynamic
and true gmin stepping, source stepping and the transient start had failed; `signoff sim
signoff/pa.toml loop --corner tt --samples 0` with the circuits of fbe846a on commit 6276bb6,
extracted core, 206 s). Its run folder's deck was then run by hand with `op` alone and some of
the macros cut out:

.. list-table::
   :header-rows: 1

   * - macros in the deck
     - how ngspice reached the operating point
   * - xdut alone
     - Newton from the starting values
   * - xhigh alone, xlow alone, xhigh with xlow
     - dynamic gmin stepping
   * - xdut with xhigh, xdut with xlow, all three
     - none: dynamic and true gmin stepping, source stepping and the transient start failed
   * - xdut with xhigh, no starting values at all
     - source stepping, after both gmin steppings failed
   * - xdut with xhigh, starting values added for every detector node of xdut
     - none, as above

Each macro is sound alone, and the deck fails once one macro must come up from zero by gmin
stepping beside one that starts from its values. With xdut and xhigh and the starting values as
in the bench, the detector was changed in both macros one part at a time:

.. list-table::
   :header-rows: 1

   * - change
     - operating point
   * - the detector of commit d08f9aa (follower collector on vdd, no cascode)
     - dynamic gmin stepping
   * - the cascode's collector drop, an npn13G2 diode from vdd, replaced by a 7.8 kohm rppd
     - dynamic gmin stepping; also with all three macros
   * - the same diode replaced by 1 ohm
     - dynamic gmin stepping
   * - the same diode replaced by a 10 kohm rppd, the whole loop deck
     - dynamic gmin stepping, vb1 932.27 mV in xdut and xhigh

So the npn diode off vdd stops it. Its base and collector sit on vdd and its emitter on a node
whose only path down is the cascode, so nothing bounds its current while the rest of its macro is
still far from its operating point; every other diode in the macro is fed from a current. That is
the likely mechanism; the run logs show only that the steppings fail. The drop is now an rppd,
whose drop the follower's current sets. Its value trades the cascode's Vce at the two supply ends,
since the cascode's emitter moves with two Vbe and vdd by 0.6 V. Operating points of xdut alone
(the loop run folder's deck with each corner's models, supply and temperature):

.. list-table::
   :header-rows: 1

   * - cascode Vce (V)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - npn diode (fbe846a)
     - 1.185
     - 0.707
     - 0.973
     - 1.697
     - 1.417
   * - 10 kohm rppd (l = 38.5 um)
     -
     - 0.632
     -
     - 1.622
     -
   * - 11 kohm rppd (l = 42.3 um)
     -
     - 0.541
     -
     - 1.547
     -
   * - 11.5 kohm rppd (l = 44.2 um, commit 315e1d3)
     - 0.987
     - 0.495
     - 0.603
     - 1.510
     - 1.381

With the diode the cascode sat at 1.70 V at fast_hot, where its base current had turned to
-0.19 uA; with 11.5 kohm it is at 1.51 V and -0.005 uA. At slow_cold its base-collector junction
is 0.36 V forward at -40 C. The follower's own Vce (1.08 to 1.29 V), the rest level of vdet and
the follower's current are the same as with the diode to within 0.2 mV and 0.1 uA, so K and
V_ZERO stay as read on fbe846a. These operating points also show that the 100 uA sink runs in
its linear region at the 0.12 to 0.14 V of the hold node (saturation at 0.14 to 0.19 V), so the
follower carries 85 to 86 uA against the reference's 98 to 101 uA; the fitted V_ZERO takes up
the difference, and it is left as it is.

`signoff sim signoff/pa.toml BENCH --corner C --samples 0` on commit 315e1d3 (extracted core):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - loop pm_high_deg
     - 122.92
     - 113.10
     - 113.54
     - 119.81
     - 83.42
   * - loop pm_low_deg
     - 100.45
     - 78.47
     - 117.33
     - 109.32
     - 74.90
   * - large_high vdet_error_db
     - 0.09
     - 0.24
     - 0.46
     - 0.30
     - 0.43
   * - large_high p1db_dbm
     - 11.51
     - 11.44
     - 9.68
     - 11.05
     - 11.81
   * - large_high pae_p1db_pct
     - 12.60
     - 13.99
     - 9.27
     - 10.18
     - 12.15
   * - large_high psat_dbm
     - 14.10
     - 13.68
     - 12.88
     - 14.12
     - 14.42
   * - large_low vdet_error_db
     - 2.59
     -
     -
     -
     -
   * - off ipd_ua
     -
     -
     -
     - 0.036
     -

The loop runs took 7 to 34 s a corner, against 206 s for the failed one. sp_high at tt read
29.997 dB of gain and K 54.6. vdet_error_high is within 0.04 dB of the figures on fbe846a (0.07,
0.28, 0.44, 0.29, 0.42), as the unchanged transfer predicts, so K and V_ZERO were not read again.
The large_high runs miss vce_sweep_high at tt, slow_hot, fast_hot and fast_cold (1.754, 1.623,
1.851 and 1.687 V at the last level of the sweep) as before, since no limit is in the macro, and
psat_high at slow_hot (12.88 dBm, the stretch row, 12.964 dBm on commit dadea26); every other
row of large_high is met at the five corners. large_low at tt read vdet_error_low 2.59 dB, as on
fbe846a, with P1dB -7.94 dBm.

The other benches that bring the macro up were run at one or two corners on the same commit, and
met every row: sp_low gain 22.27 dB (tt) and 14.17 dB (slow_hot); wake_high 44.71 ns, 1.266 V
while conducting and idd_high 33.76 mA at tt, 72.41 ns and 1.215 V at slow_hot; wake_low
42.42 ns, 1.371 V and idd_low 10.61 mA at tt; burst_high 28.31 dB at tt. The model, drive_wake,
quiet and rugged benches were not run with this detector.

Low-mode vdet with an RF gain ahead of the follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Probes of the detector alone: pa_detector of commit 315e1d3 with an ideal 24.125 GHz source at
out (DC 40 mV under vdd, as out sits in low mode), pgate from a one-unit hv pmos diode on 100 uA,
vdet on 100 kohm and 1 pF, each level 16 ns from the operating point with vdet averaged over
the last 4 ns. Eight levels run from 0.040 to 0.127 V of out amplitude, 10 dB under the tt
low-mode P1dB (-7.94 dBm) to it. K and V_ZERO are fitted at tt on the two end levels of each
row, and the error is the largest difference in dB between the power read and the true power
over the eight levels. "Ideal gain" drives out with that multiple of the amplitude, as a gain
ahead of the detector that does not move at all.

.. list-table::
   :header-rows: 1

   * - detector (error in dB)
     - K (per V of out), V_ZERO (V)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - as in the macro, high-mode constants
     - 0.621, 0.120
     - 3.64
     - 6.39
     - 6.74
     - 1.71
     - 5.12
   * - as in the macro, refitted
     - 0.552, 0.1278
     - 0.19
     - 5.16
     - 5.66
     - no reading
     - no reading
   * - ideal gain 5
     - 3.162, 0.1167
     - 0.08
     - 0.81
     - 0.47
     - 1.00
     - 0.31
   * - ideal gain 8
     - 5.168, 0.1109
     - 0.06
     - 0.44
     - 0.47
     - 0.58
     - 0.28
   * - ideal gain 12
     - 7.874, 0.1042
     - 0.05
     - 0.23
     - 0.50
     - 0.34
     - 0.29
   * - attempt b (cascoded preamp)
     - 2.290, 0.1223
     - 0.03
     - 0.78
     - 1.37
     - 1.15
     - 1.06

(The first row reads 3.64 dB at tt against the 2.59 dB of large_low over about the same span: the
probe drives out itself, while the sweep reads the amplitude at rfout through the output match, so
the probe's rows compare with each other rather than with large_low.) Even a gain of 5 that does
not move reaches 1.00 dB at fast_hot: what is left is the fixed VT and the rest level, as in high
mode. A gain of 8 leaves 0.58 dB, so about 0.4 dB (5 % of amplitude) for the gain's own movement
over process and temperature. The attempts put a degenerated npn13G2 stage between out and the
follower, fed from pgate, with the 18 fF coupling moved from out to the stage's collector (96 fF
there):

- a: common emitter, Nx = 2 at 3.6 mA (30 iref units into a matched diode), 40 ohm rppd in the
  emitter, 250 ohm rppd from vdd, 150 fF cmim from out. Its Vce was 2.2 V at tt and its base rose
  11 mV over its bias diode, so avalanche turned its base current; not taken further.
- b: a with an npn13G2 cascode (base at 0.6 of vdd from an rppd divider, 300 fF to gnd), Vce
  0.94 V and 2.9 mA at tt. The gain from out to the follower base at 24.125 GHz (.ac) is 2.93
  (tt), 2.81 (slow_cold), 2.67 (slow_hot), 2.98 (fast_hot) and 3.18 (fast_cold), 3.85, 3.64, 3.39,
  3.98 and 4.32 times that of the detector as it is (0.759, 0.774, 0.787, 0.747, 0.736), so it
  moves by about 12 % either way, most of it with process, where the 250 ohm load and an estimated
  30 fF put a pole near 21 GHz. Large signal: 1.37 dB at slow_hot (table).
- c: b with part of the load in rsil (+3100 ppm/K against +170 for rppd) against the fall with
  temperature: 3.62, 3.39, 3.23, 3.78 and 4.00 times, so cold to hot it falls 4.7 % (slow) and
  5.6 % (fast) against 6.6 and 7.8 %, and process still moves it 11 % either way. With Nx = 4 on 60
  iref units, a 93 ohm load (65 ohm rppd and 28 ohm rsil) and 20 ohm in the emitter, for a pole
  further out: 2.98, 2.76, 2.82, 3.16 and 3.06 times, -7.5 to +5.9 %, at under half the gain
  needed and with more current than the 4.5 mA low-mode stack. Not run in large signal.

Three attempts missed, so the work stopped there: the stage's gain moved 7 to 12 % over the
corners, at a third to a half of the gain needed. The probes also leave out what the macro would
add: the 150 fF input cmim loads out (the stack shows 106 fF there, so the output match would
move), and pa_detector has no mode input, so such a stage would also run in high mode, where 1.2 V
at out overdrives it. A mode-switched gain needs the mode at pa_detector's ports, and a low-mode K
and V_ZERO in measure/detector.py with the mode given to `measure.post large`.


Limit and cascoded follower taken out of the macro
--------------------------------------------------

The cascoded vdet follower (commit fbe846a) and the limit of design u (commit 5d4330a) were
merged into the macro (commits 82ae048 and f60b776) and checked at single corners with
`signoff sim --samples 0` (extracted core). large_high at fast_hot read P1dB 10.02 dBm, PAE
8.01 %, every level under 1.554 V, settle 0.47 % and vdet error 0.33 dB; at slow_hot P1dB 9.65
dBm, PAE 9.16 %, every level under 1.563 V and vdet error 0.44 dB; large_low at fast_cold and
fast_hot kept every level under 1.45 V; sp_high and sp_low met gain and K at every corner
(20.72 dB at slow_hot), quiet_high and quiet_low at fast_cold grew 1.4e-7 and 1.1e-7, burst gain
read 33.9 dB at fast_cold and 19.1 dB at slow_hot, and wake_low 51.6 ns at slow_hot. Two runs
failed:

- The model bench at fast_cold and fast_hot stopped: its driver-chain fit raises the drive
  until the Q1 bases reach a target swing, and with the limit they stayed under 0.112 V and
  0.151 V after eight levels, so the locked row model_p1db got no value. The limit acts on
  the driver chain, so the model needs a limit of its own before the circuit can carry one.
- The loop bench at tt stopped at its operating point ("timestep too small"; three macros in
  one deck). The same bench passed on the limit's own branch (122.96 degrees at tt) and failed
  on the follower's alone, so the cascoded follower causes it. Nodesets for every node of the
  follower in all three macros (the follower's deck run by hand) and a 1e10 ohm rshunt (the
  merged deck run by hand) did not mend it.

Both designs therefore left the macro again (commit dadea26), which is circuit for circuit that
of commit d08f9aa, and their rows stay on signoff/pending with the figures of both.


`make` that built only the environment
--------------------------------------

On a fresh clone with an empty HOME and $PYTHON_EXE unset, `make` built .venv and stopped with
exit 0 without running the main bench: the environment's rule, `.venv/installed`, was the first
rule of the Makefile and so its default goal. `.DEFAULT_GOAL := main` makes `make` alone run
large_high at tt again.


Model bench with the limit in
-----------------------------

The model bench stopped with the limit in (above) because its driver sweep ran until the Q1
bases reached the stack record's top, less 0.3 dB, and the limit holds them far under it.
`signoff sim signoff/pa.toml model --corner fast_cold,fast_hot --samples 0` on commit a18608b
(design u back in the macro, extracted core, stopped by hand after the levels below) read:

.. list-table::
   :header-rows: 1

   * - corner
     - Q1 base at the levels (V), input from -27.6 (fast_cold) and -21.9 dBm (fast_hot) up
     - stack record's top (V)
   * - fast_cold
     - 0.037, 0.047, 0.047, 0.047, 0.047
     - 0.114
   * - fast_hot
     - 0.051, 0.062, 0.063, 0.064, 0.065, 0.065
     - 0.154

The driver chain's levels run in the whole amplifier into 50 ohm, so they already carry the
limit's attenuation as it acts there, and the cascade of the driver curve and the stack curve
holds it. The sweep now ends once the record has its six levels and the cascade reaches
1.5 dB past its own P1dB input (COVER_DB), as the stack extension already did. That alone read
model_p1db errors of 0.270 dB (fast_cold), 0.467 dB (fast_hot) and 0.293 dB (tt) (same command,
tt added, commit a18608b with the change): the levels stepped 3.7 dB across the limit's knee,
where P1dB lies. One more level at the midpoint of the interval whose compression rises most,
as the stack's pre-scan already fills, brought them to 0.046, 0.234 and 0.106 dB (commit
c252b30, same command). The row's limit is 1 dB; the landed design without a limit read 0.16 dB
at most.

Limit loop bench and its planted fault
--------------------------------------

benches/limit_loop.sp holds a 0 dBm drive into 50 ohm from the first cycle, kicks it 2 dB up
for 1 ns at 36 ns and records `limit` to 50 ns. `measure.post limit` averages the gate over each
carrier cycle and takes its largest deviation 8 to 12 ns after the kick over the largest 0 to
4 ns after it (limit_loop_growth, at most 0.5), and every HBT's highest peak Vce over the 10 ns
before the kick (vce_limit_held, at most 1.6 V): the rugged bench's matched case, now in CI at
every corner. A first version called the limit engaged only above 0.6 V on the gate and failed at
slow_hot, where the gate holds 0.537 V at 0 dBm; the b shunt (100 um lv nmos alone, dc at 50 mV
of drain) reaches 200 ohm at 0.40 V (fast_hot) to 0.59 V (slow_cold) and 0.515 V at slow_hot, so
the gate there is in the loop. The bench now calls the limit engaged when the kick moves the gate
5 mV or more.

`signoff sim signoff/pa.toml limit_loop --samples 0` on commit 86f0382 (extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - limit (V)
     - kick (mV)
     - growth
     - highest peak while held (V)
   * - fast_cold
     - 0.832
     - 56.8
     - 0.016
     - Qd2 1.558
   * - fast_hot
     - 0.694
     - 53.1
     - 0.026
     - Q1 1.572
   * - tt
     - 0.691
     - 33.1
     - 0.013
     - Q1 1.508
   * - slow_hot
     - 0.537
     - 15.4
     - 0.210
     - Q1 1.563
   * - slow_cold
     - 0.712
     - 20.3
     - 0.238
     - Qd2 1.423

Each run took about 2 CPU minutes. Four slips on the limit were probed in copies of the
fast_hot run folder (and tt for one) before one was planted:

- the col rectifier biased from the out offset (0.75 V instead of 0.32 V): 1.572 V, unchanged,
  since the col rectifier acts at a burst's start and not on a held drive;
- the gate's 0.5 pF cmim on the mirror's diode node instead of the gate: growth 0.060 at fast_hot
  and 0.011 at tt, still a decaying loop;
- the out offset sink's gate on pgate instead of iref: Q1 1.865 V;
- the out rectifier's coupling cmim from col instead of out: Q1 1.833 V.

The last, a detector capacitor on the wrong net, is tests/faults/limit_out_cap_on_col.patch,
and signoff's faults check holds it to failing vce_limit_held.

The limit at its knee: 8 to 1 against 4 to 1
--------------------------------------------

The model bench on commit c252b30 (`signoff sim signoff/pa.toml model --corner
slow_cold,slow_hot --samples 0`, extracted core) missed model_p1db at slow_cold, 1.018 dB
(model 12.61 dBm, transistors 11.60 dBm): its driver level at -12.45 dBm in moved 1.14 % over
its last 5 ns and read the Q1 bases at 0.117 V against 0.111 V one level up, and the whole
amplifier's level at -12.31 dBm moved 0.92 %. That level's deck, run by hand for 80 ns with
`limit` and the sense drop saved, showed a limit cycle: the gate swung 0.24 to 0.49 V and the
stack current about 6 % with a period of about 36 ns, and it did not decay. With the limit's
copy turned off in the same deck the current settled within 30 ns, so the limit causes it. The
same deck with each change below (probes, circuits of commit c252b30 in the model run folder):

.. list-table::
   :header-rows: 1

   * - change
     - gate after 44 ns, peak to peak of its cycle average (V)
   * - none (8 to 1, 0.5 pF on the gate)
     - 0.262
   * - gate cmim 2 pF
     - 0.122, a slower cycle
   * - mirror 6 to 1
     - 0.261
   * - mirror 4 to 1
     - 0.006, settled at 0.286 V within about 30 ns
   * - out rectifier's coupling on gnd (diagnosis only)
     - 0.003, gate at 0 V: only the out rectifier acts at this drive

At the knee the limit acts through the drive while the stack, compressed, holds its output on
its current, which the stack current loop restores; the two loops then trade the output between
them. A lower mirror ratio lowers the limit's gain there. At 4 to 1 the held 0 dBm drive at
fast_hot read Q1 1.594 V in a probe of the limit_loop run folder, 6 mV under the row, and
1.598 V in `signoff sim` on commit 856b4cd (the 4 to 1 drive with the cascoded follower); a col offset of 0.29 V instead of 0.32 V left it at 1.598 V (probe), and an
out offset of 0.73 V instead of 0.75 V brought it to 1.585 V with large_high at fast_hot at
P1dB 10.17 dBm, PAE 8.29 % and every level at or under 1.562 V (`signoff sim signoff/pa.toml
limit_loop large_high --corner fast_hot` on a copy of the tree with that change). The model bench
on commit 856b4cd (all five corners, `signoff sim`) read model_p1db at most 0.378 dB
(slow_cold) and its levels' largest move 0.475 % (slow_cold), and limit_loop on 856b4cd read growth 0.013
to 0.453 (slow_hot the slowest, a monotonic decay) and every held peak at or under 1.598 V.
The row model_settle now holds the model bench's levels, which fall at the knee, to the
sweeps' 0.5 %.

With the preset of design x merged and the 4 to 1 drive (commit 03b165d, `signoff sim`,
extracted core): drive_wake_high read 1.573 V (Qd2) at fast_cold and 1.270 V at slow_cold, and
drive_wake_low 1.609 V (Qd2) at fast_cold and 1.679 V (Qd2) at slow_cold, against 1.540 and
1.751 V with 8 to 1. The low-mode row stays on signoff/pending. burst_high read 27.30 dB at tt
and 28.17 dB at fast_hot, and limit_loop at slow_hot 0.382 growth and 1.576 V held.

The rugged decks on the same commit (`signoff sim runs/rugged.toml rugged_matched
rugged_reactive -j 4`, extracted core) held every load at fast_cold at or under 1.580 V (Q2 into
2:1 at 0 and 315 degrees), but both fast_hot decks stopped with "timestep too small":
rugged_matched 3.2 ns into its second load (2:1 at 0 degrees), naming the vdet follower's
cascode, and rugged_reactive 0.23 ns into its first, naming the driver mirror's reference
npn. Design u's decks ran at fast_hot (commit 5d4330a), so the cascoded follower or the preset
is the likely cause; it was not found in this session, and `rugged` on signoff/pending says so.

On commit 03b165d (the preset merged, 4 to 1, offset 0.73 V) the model bench at slow_cold again
missed: model_p1db 1.087 dB and its level at -12.29 dBm moved 0.997 % (`signoff sim
signoff/pa.toml model --corner slow_cold --samples 0`, extracted core), so 4 to 1 had only moved
the swinging band. The level's deck run by hand for 80 ns (probes in copies of that run folder):

.. list-table::
   :header-rows: 1

   * - change
     - gate after 44 ns, peak to peak of its cycle average (V)
     - gate and sense drop at 80 ns
   * - none
     - 0.213
     - swinging 0.29 to 0.49 V, 143.7 to 149.8 mV
   * - a 1 to 1 copy of the rectified current into the stack loop's reference node
     - 0.003
     - 0.128 V, 135.5 mV
   * - the same at 2 to 1
     - 0.003
     - 0.080 V, 132.7 mV

The copy is the plan's pull on the loop's reference.

The pull settles the knee but opens the drive. On commit d5da472 (the 1 to 1 pull, `signoff sim`,
extracted core) limit_loop read Q1 1.659 V held at fast_hot and 1.611 V at slow_hot (1.585 and
1.576 V without the pull), with growth 0.051, 0.386 and 0.057 at fast_hot, slow_hot and
slow_cold; large_high at fast_hot read every level at or under 1.620 V (vce_sweep_high missed),
P1dB 9.93 dBm and PAE 8.27 %; the model bench at slow_cold read model_p1db 0.012 dB but its
levels' largest move 0.501 %; loop read 123.0 and 100.5 degrees and sp_high 29.20 dB at tt.
With less stack current the output falls, the out rectifier holds the gate lower (0.632 V
against 0.681 V at fast_hot), and more drive reaches Q1. A pull capped by a pmos source from
pgate, in copies of the limit_loop and knee folders of that commit:

.. list-table::
   :header-rows: 1

   * - pull
     - Q1 held at fast_hot (V)
     - growth at slow_hot
     - knee at slow_cold, gate peak to peak after 44 ns (V)
   * - 5 uA cap
     - 1.594
     - 0.510
     - 0.096, still swinging
   * - 10 uA cap
     - 1.600
     - 0.562
     - 0.008, settled

No pull both settles the knee and holds the 0 dBm drive with the RF path as it is. The macro
keeps the limit of commit 03b165d, without the pull, and model_p1db and model_settle at
slow_cold stand on signoff/pending with these attempts. What is left to try: a limit gain
that falls at the knee itself (a softer rectifier onset, for example a resistor in each
rectifier's emitter), or a pull taken from the col rectifier alone, which is idle at the knee
and carries the overdrive that reaches Q1.

Clean-clone run of commit f6ad36a
---------------------------------

The clean-clone `.ci/run` of commit f6ad36a (3,373 s) ended pa in SIGNOFF FAIL. large_low at
slow_cold was killed by the kernel's out-of-memory killer (ngspice at 2.9 GB of resident memory)
while a `make` on a second fresh clone ran beside the twelve runs of CI, so pa now runs on six
cores. The planted fault tests/faults/limit_out_cap_on_col.patch was not caught: with the
4 to 1 drive the col rectifier alone kept vce_limit_held under 1.6 V at four corners, and the
fast_hot run stopped with "timestep too small" on Qd1. The out offset's sink on pgate, probed in
copies of that run's limit_loop folders, read Q1 1.834 V at tt and 1.886 V at fast_hot and is
the limit's planted fault now; the other stays as a listed miss on signoff/pending.

The limit rectifiers at 1.7 to 2.7 V of Vce
-------------------------------------------

The sweeps recorded the Vce of six HBTs alone (Q1 to Q3, the Q2 follower, Qd1 and Qd2), so
vce_high and vce_low never saw the detector's or pa_bias's devices. With every npn13G2 of the
macro recorded (benches/large_device_columns.inc, commit 23c39bd), `signoff sim` of large_high
and large_low at tt (extracted core) read vce_high 2.256 V and vce_low 2.235 V, both set by
xqlimit_out and xqlimit_col, and balance_low 7.84 %. Cause: both collectors sat on the gate and
drain of the pmos mirror diode, about a threshold under vdd while the rectifiers carry almost
nothing, and both emitters on the floor diode, so each rectifier held vdd less two junction
drops. A DC probe of the whole macro (extracted core, outside the project) read 1.735 V at
slow_cold to 2.684 V at fast_hot, and 2.33 to 2.46 V at the crossings of 3.6 V and -40 C.

Fix: an hv nmos cascode (20 um, 0.45 um) between the collectors and the mirror, its gate on the
reference branch's feed, 13 kohm of rppd over the reference diode (0.78 V at 60 uA). The same DC
probe over the five corners and eight crossings (tt, ss and ff with mixed passives, 3.0 and
3.6 V, -40 and 105 C), both modes, read the rectifiers at 0.760 to 1.129 V at rest, and with an
ideal 50 uA sink on the collectors 0.37 to 0.72 V. The reference diode's Vbe moved under 1 mV,
so the offsets stay where they were. A 4 um cascode with 10 kohm (first probe) gave 0.08 to 0.45 V
at 50 uA, too little for a rectifier.

The cascode's source then set a pole of its own. limit_loop on the cascode alone (`signoff sim`,
extracted core) read growth 0.549 at slow_cold (0.096 before the cascode, in a copy of commit
23c39bd), with a steady 1.2 GHz ripple of about 16 mV peak to peak on the cycle-averaged gate
before and after the kick (about 4 mV before the cascode), and 0.436 at slow_hot (0.382
before). Changes in copies, each by `signoff sim` of limit_loop:

.. list-table::
   :header-rows: 1

   * - change on the 20 um cascode
     - growth at slow_cold
     - growth at slow_hot
     - Q1 held at fast_hot (V)
   * - none
     - 0.549
     - 0.436
     - 1.591
   * - 4 um cascode
     - 0.723
     -
     - 1.591
   * - 150 fF cmim across the cascode
     - 0.048
     - 0.677
     - 1.592
   * - 50 fF across the cascode
     - 0.102
     - 0.546
     -
   * - 20 fF across the cascode
     - 0.442
     - 0.463
     -
   * - gate cmim 0.5 to 1 pF
     - 0.118
     - 0.503
     - 1.594
   * - 150 fF across and a 1 pF gate cmim
     - 0.100
     - 0.800
     -
   * - 20 fF across and a 0.75 pF gate cmim
     - 0.082
     - 0.495
     -
   * - gate cmim 0.5 to 0.75 pF
     - 0.102
     - 0.462
     -

A narrower cascode has less capacitance but also less gm at the same current, so its pole
barely moves. A cmim across the cascode hands the rectified pulses to the mirror above a few
hundred MHz and settles the 1.2 GHz ripple, but it lets the slower mode at slow_hot (about 9 ns
a period after the kick) ring longer. A larger gate cmim settles the ripple at a smaller cost
at slow_hot. The macro takes the 0.75 pF gate cmim with no cmim across the cascode. Without avalanche in the rectifiers
(their Vce had been past BVceo at the fast corners) the limit acts a little later: at fast_hot
P1dB rose from 10.17 to 10.32 dBm and Q1 held at 0 dBm from 1.585 to 1.591 V (cascode alone).

At the crossings of 3.6 V and -40 C (`make crossings-rectifier` on commit f8763d5, extracted
core) every HBT stays at or under 1.6 V up to P1dB (vce_max_v 1.590 V in high mode at slow
process, 1.344 V in low mode), but the held 0 dBm drive of limit_loop reads Q1 1.668 V and Qd2
1.780 V at slow process and Qd2 1.653 V at typical process. Those crossings already passed
1.6 V before the cascode (1.646, 1.705 and 1.617 V in a copy of commit 23c39bd), and the
cascode, with the limit acting a little later, adds 0.02 to 0.08 V. No row holds limit_loop at
the crossings; the README says where the claim stops.

Clean-clone run of commit b1f48cd
---------------------------------

The clean-clone `.ci/run` of commit b1f48cd (5,384 s, nothing else running) ended pa in SIGNOFF
FAIL on its faults check alone: with tests/faults/limit_offset_sink_on_pgate.patch,
vce_limit_held read 1.871 V at tt, 2.051 V at slow_cold, 1.628 V at slow_hot and 2.205 V at
fast_cold, but the fast_hot run stopped 4.8 ns in with "timestep too small" on the overdriven
Qd2, and signoff counts a row with a run that gave no value as not caught. In copies of that
commit with the fault, the fast_hot run went through with `.option maxord=2` (no: same stop),
`itl4=100` (no), 0.5 ps steps (yes, Q1 held 1.899 V) and `gmin=1e-11 rshunt=1e12` (yes,
1.898 V). benches/limit_loop.sp takes the last, which costs no time. Every spec row of that run
stood where this entry's commit records it: the four rows on signoff/pending missed (with new
figures there), every other binding row met at every corner.
vce_drive_wake_low read 1.787 V at slow_cold in that run against 1.679 V on commit 03b165d
(fast_cold 1.611 against 1.609 V); the cascode and the 0.75 pF gate both change the handover
from the preset to the rectifiers, and which of them moved it was not run apart.
