.subckt pa_match_inter col vfeed b1 gnd

* L-MATCH
xlfeed vfeed col pa_coil l=0.245n ; resonates the driver collector, carries its current
xcseries col series cap_cmim w=11.35u l=11.35u ; 0.19 pF: series arm to the Q1 bases
Cwire col gnd 8f ; wire estimate

* DAMPING
* The Q1 bases show a negative input resistance near the carrier, and a shunt resistor at
* b1 leaves the stack's output negative-resistance at fast_cold. A series resistor keeps
* the source seen by the bases resistive instead.
xrdamp series b1 gnd rppd w=20u l=1.27u b=0 ; 20 ohm: the stack output stays 2 dB inside unity at fast_cold

.ends pa_match_inter
