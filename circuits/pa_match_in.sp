.subckt pa_match_in rfin b gnd limit

* DC BLOCK
xcblock rfin series cap_cmim w=30u l=30u ; 1.35 pF: -5 ohm at 24 GHz

* L MATCH

* series arm
xlseries series b pa_coil l=0.6n ; 91 ohm: tunes out the Qd1 input capacitance

* shunt arm
* The limit shunt's off capacitance, 60 fF through its coupling cmim, takes the place of the 50 fF
* cmim that brought the stopper and Qd1 input down to 50 ohm, so the shunt costs little gain.

* LIMIT SHUNT
* An lv nmos has the least off capacitance for its on conductance: 0.63 fF a um at 1.3 mS a um
* (1.2 V, 105 C, ff), against 0.47 fF at 0.6 mS for the hv nmos at 3.3 V. pa_detector keeps the
* gate within 1.2 V.
xclimit_couple b limit_drain cap_cmim w=26u l=26u ; 1 pF: -6.6 ohm, keeps b's DC off the shunt; 2 pF held Qd1's base back at wake
xrlimit_return limit_drain gnd gnd rppd w=0.5u l=3.8u b=0 ; 2 kohm: the drain at gnd, 6.4 ns with the coupling cmim and Qd1's base feed at wake
xmlimit_shunt limit_drain limit gnd gnd sg13_lv_nmos w=100u l=0.13u ng=40 as=20.45p ad=19p ps=121.36u pd=115.2u ; 6 to 8 ohm at 1.2 V, 63 fF off

* LIMIT SHUNT AT RFIN
* With b held low by the shunt there, rfin sees the series arm, about j86 ohm. A second shunt at
* rfin, where the DC is already gnd, takes the drive about 10 dB further down for 38 fF at the 50 ohm pin.
xmlimit_shunt_rfin rfin limit gnd gnd sg13_lv_nmos w=60u l=0.13u ng=24 as=12.85p ad=11.4p ps=75.28u pd=69.12u ; 12 to 16 ohm at 1.2 V

.ends pa_match_in
