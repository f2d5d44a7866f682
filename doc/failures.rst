Design failures
===============

Each entry is a failure met while building, with its cause and the fix.

Driver stability
----------------

Rollett K fell to 0.83 near 24 GHz with the driver's base fed straight from the input match.
The cascode's input showed a negative real part through the Qd2 base network. A 10 ohm rppd
base stopper in series with the Qd1 bases brought K above 1 from 1 to 60 GHz for about 2 dB
of gain.

Cascode base ground
-------------------

A few ohms in series with the cascode base capacitor turned the driver collector's impedance
negative. The cascode base capacitor now sits directly on the base with no series resistor.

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
the switch is 600 um wide (about 9 ohm). When the sense was widened to 60 um for 27 mA, the
segments followed to 3.96 by 1.346 um.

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
