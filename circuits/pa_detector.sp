.subckt pa_detector out iref pgate vdd gnd vdet

* VDET REFERENCE
xmvdet_feed vdet_diode pgate vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; 0.2 units: 20 uA
xqvdet_reference vdet_diode vdet_diode vdet_zero gnd npn13G2 Nx=1 ; matched to the follower
xrvdet_zero vdet_zero gnd gnd rppd w=0.5u l=28.8u b=0 ; 15 kohm: 0.3 V, the sink's headroom

* VDET FOLLOWER
xcvdet_couple out vdet_base cap_cmim w=3.2u l=3.2u ; 15 fF
xcvdet_shunt vdet_base gnd cap_cmim w=2.6u l=2.6u ; 10 fF with the base capacitance
xrvdet_bias vdet_diode vdet_base gnd rppd w=0.5u l=40u b=0 ; 20 kohm
* A follower straight onto picofarads shows negative input resistance and pumped vdet in a probe, so a base stopper and an emitter resistor isolate it.
xrvdet_stopper vdet_base vdet_stopped gnd rppd w=1u l=1.9u b=0 ; 500 ohm
xqvdet vdd vdet_stopped vdet_emitter gnd npn13G2 Nx=1 ; peak follower
xmvdet_sink vdet_emitter iref gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; 0.2 units: 20 uA, as the reference
xcvdet_hold vdet_emitter gnd cap_cmim w=8.2u l=8.2u ; 100 fF: 8 mV droop a cycle
xrvdet_out vdet_emitter vdet gnd rppd w=0.5u l=3.8u b=0 ; 2 kohm: the pin's load kept off the hold node

.ends pa_detector
