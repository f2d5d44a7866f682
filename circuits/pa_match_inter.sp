.subckt pa_match_inter col vfeed b1 gnd

* L-MATCH
xlfeed vfeed col pa_coil l=0.25n ; resonates the driver collector, carries its current
xcseries col b1 cap_cmim w=17u l=17u ; 0.45 pF: series arm to the Q1 bases
Cwire col gnd 8f ; wire estimate

* DAMPING
xrdamp b1 damp gnd rppd w=10u l=0.3u b=0 ; 10 ohm across the Q1 input
xcdamp damp gnd cap_cmim w=55u l=55u ; 4.5 pF: open at DC, short above 3 GHz

.ends pa_match_inter
