.subckt pa_match_in rfin b gnd

* DC BLOCK
xcblock rfin series cap_cmim w=30u l=30u ; 1.35 pF: -5 ohm at 24 GHz

* L MATCH

* series arm
xlseries series b pa_coil l=0.6n ; 91 ohm: tunes out the Qd1 input capacitance

* shunt arm
xcshunt b gnd cap_cmim w=5.75u l=5.75u ; 50 fF: brings the stopper and Qd1 input down to 50 ohm

.ends pa_match_in
