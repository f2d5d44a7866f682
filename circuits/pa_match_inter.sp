.subckt pa_match_inter col vfeed b1 gnd

* L-MATCH
xlfeed vfeed col pa_coil l=0.245n ; resonates the driver collector, carries its current
xcseries col series cap_cmim w=11.35u l=11.35u ; 0.19 pF: series arm to the Q1 bases
Cwire col gnd 8f ; wire estimate

* DAMPING
* The Q1 bases showed a negative input resistance near the carrier with the upper bases damped
* by 40 ohm, and a shunt resistor at b1 left the stack's output negative-resistance at fast_cold.
* A series resistor keeps the source seen by the bases resistive instead. With 5 ohm dampers on C2
* and C3 it needs only 5 ohm: K stays above 19 and a kicked transient decays at every corner run.
xrdamp series b1 gnd rppd w=40u l=0.5u b=0 ; 5 ohm: the Q1 bases driven from a low impedance, which delays compression at slow_hot

.ends pa_match_inter
