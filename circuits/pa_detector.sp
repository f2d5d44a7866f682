.subckt pa_detector out iref pgate vdd gnd vdet

* VDET REFERENCE
* The follower's emitter rests where the reference diode's does, so that level, 0.12 V, is set
* by one unit of iref on 1.2 kohm and moves with the rppd alone (about 10 mV over the corners).
xmvdet_feed vdet_cascode pgate vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u ; one unit: 100 uA, the follower's current
xcvdet_cascode vdet_cascode gnd cap_cmim w=10u l=10u ; 150 fF: holds the cascode base against the follower's pulses
xrvdet_lift vdet_cascode vdet_lift gnd rppd w=1u l=15.4u b=0 ; 4 kohm: follower Vce 0.4 V over a Vbe
xqvdet_level vdet_lift vdet_lift vdet_diode gnd npn13G2 Nx=1 ; a Vbe for the cascode's own
xqvdet_reference vdet_diode vdet_diode vdet_zero gnd npn13G2 Nx=1 ; matched to the follower, same current
xcvdet_diode vdet_diode gnd cap_cmim w=10u l=10u ; 150 fF: keeps the RF of the follower base off the reference
xrvdet_zero vdet_zero gnd gnd rppd w=1u l=4.6u b=0 ; 1.2 kohm: 0.12 V
xmvdet_sink_feed vdet_sink_gate pgate vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u ; one unit for the sink
xmvdet_sink_diode vdet_sink_gate vdet_sink_gate gnd gnd sg13_hv_nmos w=100u l=1u ng=10 as=24.8p ad=19p ps=124.96u pd=103.8u ; wide: the sink saturates at 0.12 V

* VDET FOLLOWER
* The follower's collector sits on a cascode. Straight on vdd, at 2.9 to 3.2 V of Vce, avalanche
* drove its base current out of the base, which rose 13 to 77 mV over the reference diode.
* The cascode's collector hangs from vdd on an rppd, not on an npn diode: a junction straight
* off vdd with nothing to bound its current stopped gmin stepping in a macro without starting
* values (the loop bench's probed copies).
xcvdet_couple out vdet_base cap_cmim w=3.5u l=3.5u ; 18 fF onto the base capacitance alone: K = 0.62
xrvdet_bias vdet_diode vdet_base gnd rppd w=0.5u l=10u b=0 ; 5 kohm: 2 mV of base current drop
xrvdet_stopper vdet_base vdet_stopped gnd rppd w=1u l=1.9u b=0 ; 500 ohm
xrvdet_drop vdd vdet_collector gnd rppd w=1u l=44.2u b=0 ; 11.5 kohm: cascode Vce 0.50 V at slow_cold, 1.51 V at fast_hot
xcvdet_collector vdet_collector gnd cap_cmim w=12u l=12u ; 200 fF
xqvdet_cascode vdet_collector vdet_cascode vdet_follower gnd npn13G2 Nx=1
xqvdet vdet_follower vdet_stopped vdet_emitter gnd npn13G2 Nx=1 ; peak follower
xmvdet_sink vdet_emitter vdet_sink_gate gnd gnd sg13_hv_nmos w=100u l=1u ng=10 as=24.8p ad=19p ps=124.96u pd=103.8u ; 100 uA as the reference
xcvdet_hold vdet_emitter gnd cap_cmim w=8.2u l=8.2u ; 100 fF
* The pin's 1 pF settles through this resistor and the follower's 0.26 kohm at 100 uA, 0.8 ns,
* since a sweep level may last only 8 ns from the operating point.
xrvdet_out vdet_emitter vdet gnd rppd w=1u l=1.9u b=0 ; 500 ohm: the pin's load kept off the hold node

.ends pa_detector
