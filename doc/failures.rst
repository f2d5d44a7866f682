Design failures
===============

Each entry is a failure met while building, with its cause and the fix.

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
