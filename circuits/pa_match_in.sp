.subckt pa_match_in rfin b gnd

* L MATCH

* shunt arm
xcshunt rfin gnd cap_cmim w=10u l=10u ; 0.15 pF: 50 ohm down to the 16 ohm base

* series arm
xcblock rfin series cap_cmim w=30u l=30u ; 1.35 pF dc block: only -5 ohm at 24 GHz
xlseries series b pa_coil l=0.44n ; 67 ohm: cancels the base capacitance and lifts the 16 ohm

.ends pa_match_in
