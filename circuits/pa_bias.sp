.subckt pa_bias iref on on_b hi hi_b wake ready_b preset vdd gnd vs vb1 vbd1 vbd2 lad foot pgate

* CURRENT REFERENCE

* iref input
xmiref iref iref gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; 100 uA unit, long for output resistance
xmiref_off iref on_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; sinks iref and stops every copy

* pmos mirror
* The pmos mirror and its copies use 5 um fingers, and the other wide devices 10 um fingers.
* Junctions of ng fingers: end diffusions 0.48 um long as in a single finger, shared inner ones 0.38 um,
* both ends on the source for even ng and one end a side for odd ng; PS and PD take each region's whole outline.
xmpmirror_feed pgate iref gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; one unit: 100 uA
xmpmirror pgate pgate vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u ; 100 uA unit
xmpmirror_off pgate on vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* DRIVER MIRROR REFERENCE
xmdriver_feed vbd1 pgate vdd vdd sg13_hv_pmos w=45u l=1u ng=9 as=10p ad=10p ps=54u pd=54u ; 2.25 units: 225 uA
xqdriver_reference vbd1 driver_base gnd gnd npn13G2 Nx=1 ; one unit of the driver's twenty
xrdriver_base vbd1 driver_base gnd rppd w=1u l=76u b=0 ; 20 kohm: twenty times the driver's 1 kohm
xmdriver_off vbd1 on_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* LADDER HEADER
* Over the wake pulse a small header ramps the ladder over several ns, and the main header closes
* at the pulse end. A step on lad made the Q2 follower and Q3 charge b2 and n2 with the whole
* supply across them, since the Q2 tap lags lad by its 0.6 pF. The iref copies come up too late
* to set the ramp, so the small header is sized by its own channel.
xmladder_ramp lad on_b vs vdd sg13_hv_pmos w=3u l=1u ng=1 as=1.44p ad=1.44p ps=6.96u pd=6.96u ; 3 um: lad in about 8 ns at fast_cold, with the Q2 tap within 0.6 V of it
xrheader_gate ready_b header_gate gnd rppd w=0.5u l=19u b=0 ; 10 kohm with about 1 pF of gate: the last step of lad spread over about 1 ns
xmheader lad header_gate vs vdd sg13_hv_pmos w=400u l=0.45u ng=40 as=81.8p ad=76p ps=436.4u pd=415.2u ; 14 ohm, 25 ohm slow and hot: under 10 mV at 0.35 mA

* cascode base divider
xrcascode_top lad vbd2 gnd rppd w=0.5u l=31.5u b=0 ; 16.4 kohm
xrcascode_bottom vbd2 gnd gnd rppd w=0.5u l=49.2u b=0 ; 25.6 kohm: 0.61 of lad from 10 kohm, 74 uA

* cascode base precharge
* A twentieth of the divider, from vs and switched in by the wake pulse, charges the cascode base (1.35 pF) within the pulse.
xmcascode_precharge_top vs wake_b cascode_precharge_top vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=9.6p ad=3.8p ps=41.92u pd=20.76u ; under 50 ohm
xrcascode_precharge_top cascode_precharge_top vbd2 gnd rppd w=1u l=3.1u b=0 ; 820 ohm
xrcascode_precharge_bottom vbd2 cascode_precharge_bottom gnd rppd w=1u l=4.87u b=0 ; 1.28 kohm: 1.6 mA over the pulse
xmcascode_precharge_bottom cascode_precharge_bottom wake gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; under 50 ohm

* foot current
xmfoot_low foot pgate vdd vdd sg13_hv_pmos w=30u l=1u ng=6 as=8.6p ad=5.7p ps=43.44u pd=32.28u ; 1.5 units: 0.15 mA
xmfoot_high foot_high pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=30 as=31.4p ad=28.5p ps=172.6u pd=161.4u ; 7.5 units: 0.75 mA more in high mode
xmfoot_switch foot hi_b foot_high vdd sg13_hv_pmos w=60u l=0.45u ng=6 as=17.2p ad=11.4p ps=83.44u pd=62.28u ; wide: the foot sits high, so the copy has little headroom

* STACK CURRENT LOOP

* reference drop
* The reference is built from segments of the sense's own length, so its contact share and temperature drift match the sense.
* The ratios run 1 % over 270 and 45, because the sense also carries the ladder and sense-amplifier currents.
xrreference_1 vdd reference_1 gnd rppd w=5.54u l=1.346u b=0 ; 76 ohm a segment: three for low mode, 45 times the sense
xrreference_2 reference_1 reference_2 gnd rppd w=5.54u l=1.346u b=0
xrreference_3 reference_2 reference_3 gnd rppd w=5.54u l=1.346u b=0
xrreference_4 reference_3 reference_4 gnd rppd w=5.54u l=1.346u b=0 ; fifteen more for high mode, 270 times the sense
xrreference_5 reference_4 reference_5 gnd rppd w=5.54u l=1.346u b=0
xrreference_6 reference_5 reference_6 gnd rppd w=5.54u l=1.346u b=0
xrreference_7 reference_6 reference_7 gnd rppd w=5.54u l=1.346u b=0
xrreference_8 reference_7 reference_8 gnd rppd w=5.54u l=1.346u b=0
xrreference_9 reference_8 reference_9 gnd rppd w=5.54u l=1.346u b=0
xrreference_10 reference_9 reference_10 gnd rppd w=5.54u l=1.346u b=0
xrreference_11 reference_10 reference_11 gnd rppd w=5.54u l=1.346u b=0
xrreference_12 reference_11 reference_12 gnd rppd w=5.54u l=1.346u b=0
xrreference_13 reference_12 reference_13 gnd rppd w=5.54u l=1.346u b=0
xrreference_14 reference_13 reference_14 gnd rppd w=5.54u l=1.346u b=0
xrreference_15 reference_14 reference_15 gnd rppd w=5.54u l=1.346u b=0
xrreference_16 reference_15 reference_16 gnd rppd w=5.54u l=1.346u b=0
xrreference_17 reference_16 reference_17 gnd rppd w=5.54u l=1.346u b=0
xrreference_18 reference_17 reference gnd rppd w=5.54u l=1.346u b=0
xmreference_switch reference hi reference_3 vdd sg13_hv_pmos w=600u l=0.45u ng=60 as=119.8p ad=114p ps=644u pd=622.8u ; 9 ohm, 4 % of the low-mode reference

* common-gate pair
xmsense_reference gate gate reference vdd sg13_hv_pmos w=80u l=1u ng=8 as=21p ad=15.2p ps=104.2u pd=83.04u ; matched pair at 100 uA each
xmsense amplifier gate vs vdd sg13_hv_pmos w=80u l=1u ng=8 as=21p ad=15.2p ps=104.2u pd=83.04u
xmsense_reference_sink gate iref gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; one unit
xmsense_sink amplifier iref gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; one unit

* compensation
* Each capacitor takes a series zero at 30 to 45 MHz, which cancels the pole of the ballast and the Q1 base network.
xccompensation_low amplifier compensation_low cap_cmim w=26.2u l=26.2u ; 1.07 pF: 75 degrees or more in low mode
xrzero_low compensation_low gnd gnd rppd w=1u l=13.3u b=0 ; 3.5 kohm
xccompensation_high amplifier compensation_high_zero cap_cmim w=31.3u l=31.3u ; 1.5 pF more in high mode
xrzero_high compensation_high_zero compensation_high gnd rppd w=1u l=13.3u b=0 ; 3.5 kohm
xmcompensation_switch compensation_high hi gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
xmamplifier_off amplifier ready_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* wake inverter
xmwake_inverter_p wake_b wake vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmwake_inverter_n wake_b wake gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* follower gate preset
* The follower gate starts from gnd, and at the amplifier's current the compensation capacitors take 60 to 170 ns to slew it up.
* The preset pulse instead connects it to a replica of its settled level, Vgs plus Vbe without the ballast drop, so it lands a little low in low mode and about 0.2 V low in high mode.
* The feed enters on the replica side of the switch, so the follower gate sees no feed once the pulse ends.
xmpreset_inverter_p preset_b preset vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; small: one 10 um gate
xmpreset_inverter_n preset_b preset gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; half of pmos
xmprecharge_switch precharge_feed preset_b vdd vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
xrprecharge precharge_feed replica_gate gnd rppd w=1u l=7.6u b=0 ; 2 kohm: 0.7 mA, 7 ns with the high-mode capacitors
xmreplica_switch amplifier preset replica_gate gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u ; small: little charge thrown onto the gate at the pulse end
xmreplica_follower replica_gate replica_gate replica_base gnd sg13_hv_nmos w=200u l=0.45u ng=20 as=43.8p ad=38p ps=228.8u pd=207.6u ; 3.5 uA/um, about the follower's
xqreplica replica_base replica_base gnd gnd npn13G2 Nx=4 ; 0.18 mA a unit, near Q1 in low mode
* A trickle keeps the replica off an exactly zero current between pulses; the kit's self-heating model fails the cold operating point without it.
xrreplica_keep lad replica_gate gnd rppd w=0.5u l=480u b=0 ; 250 kohm: 7 uA, off in power-down with the header

* follower
xmfollower vdd amplifier vb1 gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=13.4p ad=7.6p ps=62.68u pd=41.52u ; 1/gm well under the ballast
xmfollower_sink vb1 iref gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; one unit: 100 uA besides the Q1 base current
xmfollower_off vb1 ready_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

.ends pa_bias
