.subckt pa_detector out col iref pgate vdd gnd vdet limit wake preset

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
xmvdet_sink_diode vdet_sink_gate vdet_sink_gate gnd gnd sg13_hv_nmos w=100u l=1u ng=10 as=24.8p ad=19p ps=124.96u pd=103.8u ; wide, as the sink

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
xmvdet_sink vdet_emitter vdet_sink_gate gnd gnd sg13_hv_nmos w=100u l=1u ng=10 as=24.8p ad=19p ps=124.96u pd=103.8u ; in its linear region at the 0.12 to 0.14 V hold node: 85 uA against the reference's 100 uA, which the fixed V_ZERO takes up
xcvdet_hold vdet_emitter gnd cap_cmim w=8.2u l=8.2u ; 100 fF
* The pin's 1 pF settles through this resistor and the follower's 0.26 kohm at 100 uA, 0.8 ns,
* since a sweep level may last only 8 ns from the operating point.
xrvdet_out vdet_emitter vdet gnd rppd w=1u l=1.9u b=0 ; 500 ohm: the pin's load kept off the hold node

* LIMIT FLOOR
* Both rectifiers and their reference diode share one emitter node, a Vbe over gnd, so the offset
* sinks keep their headroom at 105 C and the rectified current lifts every emitter alike.
xmlimit_feed limit_floor pgate vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; 0.2 units: 20 uA
xqlimit_floor limit_floor limit_floor gnd gnd npn13G2 Nx=1 ; a Vbe over gnd
xclimit_floor limit_floor gnd cap_cmim w=20u l=20u ; 0.6 pF: the rectifiers' pulses

* LIMIT REFERENCE
* Each rectifier's base rests a fixed offset under a matched diode at the same current density,
* so its threshold is the offset plus terms in VT that nearly cancel.
xmlimit_reference_feed limit_cascode_gate pgate vdd vdd sg13_hv_pmos w=12u l=1u ng=1 as=5.76p ad=5.76p ps=24.96u pd=24.96u ; 0.6 units: 60 uA, 20 uA each to the diode and the two offsets; 0.52 V of headroom at slow_cold
xrlimit_lift limit_cascode_gate limit_reference gnd rppd w=0.5u l=25.2u b=0 ; 13 kohm: 0.78 V, the rectifier cascode's gate over the reference diode
xqlimit_reference limit_reference limit_reference limit_floor gnd npn13G2 Nx=1 ; 20 uA
xrlimit_offset_out limit_reference limit_bias_out gnd rppd w=0.5u l=70.1u b=0 ; 36.5 kohm: 0.73 V at 20 uA; at 0.75 V Q1 read 1.598 V at 0 dBm at fast_hot with the 4 to 1 drive
xmlimit_offset_out limit_bias_out iref gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; 0.2 units: 20 uA, 0.5 V of headroom at 105 C
xrlimit_offset limit_reference limit_bias gnd rppd w=0.5u l=31u b=0 ; 16 kohm: 0.32 V at 20 uA
xmlimit_offset limit_bias iref gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; 0.2 units: 20 uA, over 1 V of headroom

* LIMIT RECTIFIER ON OUT
* The threshold sat at 1.18 V of peak on out at both fast corners with a 0.75 V offset, and the
* 0.73 V offset scales it to about 1.15 V: into 50 ohm fast_hot reaches 1.6 V with 1.19 V on out,
* and into 100 ohm fast_cold Q3 reaches 1.6 V with about 1.25 V.
xclimit_out out limit_out_base cap_cmim w=3.75u l=3.75u ; 20.5 fF
xclimit_out_shunt limit_out_base gnd cap_cmim w=1.4u l=1.4u ; 4 fF with the base capacitance
xrlimit_out_bias limit_bias_out limit_out_base gnd rppd w=0.5u l=40u b=0 ; 20 kohm
xqlimit_out limit_collector limit_out_base limit_floor gnd npn13G2 Nx=1 ; off until the coupled peak passes the offset

* LIMIT RECTIFIER ON COL
* It catches the driver's overdrive, which the compressed stack hides from out, within the first
* cycles of a burst.
xclimit_col col limit_col_base cap_cmim w=2.3u l=2.3u ; 8 fF: little load on the interstage
xrlimit_col_bias limit_bias limit_col_base gnd rppd w=0.5u l=40u b=0 ; 20 kohm
xqlimit_col limit_collector limit_col_base limit_floor gnd npn13G2 Nx=1 ; off until col passes about 0.5 V of amplitude

* LIMIT CASCODE
* Both rectifiers' collectors hang from an hv nmos cascode whose gate rides the reference diode,
* so they sit about a Vbe over the floor whatever vdd is: 0.76 to 1.13 V of Vce at rest and
* 0.37 to 0.72 V at 50 uA over the corners and crossings (DC probe). Straight on the mirror diode
* they carried vdd less two junctions, 1.7 to 2.7 V, past the 1.6 V that every HBT must hold.
xmlimit_cascode limit_mirror limit_cascode_gate limit_collector gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6.7p ad=3.8p ps=32.68u pd=21.52u ; wide: 0.1 V more of Vgs from 12 to 50 uA

* LIMIT DRIVE
* The rectified current is mirrored four times onto the shunt gate, through a pmos source that
* caps it at 200 uA, so the gate never passes 1.2 V. 16 to 1 rang at 250 MHz at fast_cold, and
* at 8 to 1 the limit and the stack current loop swung the gate 0.24 to 0.49 V with a 36 ns
* period at slow_cold at the knee (-12.45 dBm in); 4 to 1 settles there within 30 ns, and with
* the out offset at 0.73 V holds Q1 at 1.585 V at 0 dBm at fast_hot (1.572 V at 8 to 1 and 0.75 V).
xmlimit_mirror limit_mirror limit_mirror vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.96u pd=5.96u ; diode
xmlimit_cap limit_capped pgate vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=10.5p ad=7.6p ps=54.2u pd=43.04u ; two units: 200 uA at most
xmlimit_copy limit limit_mirror limit_capped vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=4.8p ad=1.9p ps=21.92u pd=10.76u ; 4 to 1
xrlimit_gate limit gnd gnd rppd w=0.5u l=14.5u b=0 ; 7.5 kohm: 1.2 V at 170 uA with bcs resistors, 3 ns with both gates
* A standing sink holds the gates at gnd until the copy passes 30 uA, so the shunts stay fully off
* below the threshold.
* The gates alone rang at 1.3 GHz with the shunts at 0.67 V (fast_hot, 0 dBm), so a cmim makes the gate pole dominant.
* With the rectifier cascode, whose source sets a pole near 3 GHz at tens of uA, 0.5 pF left
* the gate ringing at 1.2 GHz at slow_cold (limit_loop growth 0.55); 0.75 pF gives it 0.10.
xclimit_gate limit gnd cap_cmim w=22u l=22u ; 0.75 pF: 1.25 pF with the gates, 9.4 ns with the gate resistor
xmlimit_dead limit iref gnd gnd sg13_hv_nmos w=3u l=2u ng=1 as=1.44p ad=1.44p ps=6.96u pd=6.96u ; 0.3 units: 30 uA

* LIMIT PRESET
* From the enable edge the gates are held near 1 V, so a burst that is already running meets the
* shunts engaged while the driver and the stack come up. A timer node, charged over the wake and
* preset pulses, keeps a hold node at vdd about 14 ns past the preset pulse; the hold node then
* decays over about 100 ns and drives the gates through an nmos follower, so the gates pass their
* settled level slowly enough for the rectifiers, which are idle while the shunts hold the drive
* down, to come on and take the level over. The follower only sources current, so once the hold
* node is down the gate node is the rectifiers' alone, and with no drive the gates reach gnd.
xmpreset_wake_inverter_p limit_wake_b wake vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; small: two gates
xmpreset_wake_inverter_n limit_wake_b wake gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; half of pmos
xmpreset_preset_inverter_p limit_preset_b preset vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; small: two gates
xmpreset_preset_inverter_n limit_preset_b preset gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; half of pmos
xmtimer_wake limit_timer limit_wake_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; charges 0.3 pF in about 1 ns
xmtimer_preset limit_timer limit_preset_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; as the wake side
xrtimer limit_timer gnd gnd rppd w=0.5u l=96u b=0 ; 50 kohm, and no charge in power-down
xctimer limit_timer gnd cap_cmim w=14.5u l=14.5u ; 0.3 pF with the gate: 20 ns, so the timer falls through mid-rail about 14 ns after the preset pulse
xmtimer_inverter_p limit_timer_b limit_timer vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; small: slow input crowbar
xmtimer_inverter_n limit_timer_b limit_timer gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u ; threshold near mid-rail
xmhold_wake limit_hold limit_wake_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; charges 1 pF within about 3 ns
xmhold_keep limit_hold limit_timer_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u ; holds it at vdd while the timer runs
xrhold limit_hold gnd gnd rppd w=0.5u l=192u b=0 ; 100 kohm, and no charge in power-down
xchold limit_hold gnd cap_cmim w=26u l=26u ; 1 pF: 100 ns, the gates pass 0.7 V at about 12 mV/ns
xmpreset_follower vdd limit_hold limit_preset gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; sources only, 0.2 V of overdrive at 0.15 mA
xrpreset limit_preset limit gnd rppd w=0.5u l=12.6u b=0 ; 6.5 kohm: about 1.1 V on the gates at 3.6 V, 0.8 V at 3.0 V and -40 C

.ends pa_detector
