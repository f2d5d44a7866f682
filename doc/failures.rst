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
