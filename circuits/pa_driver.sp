.subckt pa_driver b vbd1 vbd2 col vfeed vdd gnd wake preset

* INPUT

* base stopper
* The stopper sets the amplifier's gain. Gain is given up here rather than in the interstage,
* where more loss would make the driver compress before the stack.
xrstop b base1 gnd rppd w=2u l=1.192u b=0 ; 190 ohm: 17 dB of gain at slow_hot, narrow for low substrate capacitance

* mirror feed
xrmirror vbd1 base1 gnd rppd w=1u l=3.6u b=0 ; 1 kohm: a twentieth of the reference base resistor
cvbd1 vbd1 gnd 20f ; wire estimate

* GAIN STAGE

* common-emitter pair
xqgain_a mid base1 gnd gnd npn13G2 Nx=10 ; 10 of 20 units: 225 uA a unit as in the reference
xqgain_b mid base1 gnd gnd npn13G2 Nx=10 ; 10 of 20 units

* cascode pair
xqcascode_a col base2 mid gnd npn13G2 Nx=10 ; 10 of 20 units, as the gain pair
xqcascode_b col base2 mid gnd npn13G2 Nx=10 ; 10 of 20 units

* cascode base feed
* The base must stay a hard RF ground: a few ohms in series with its capacitor turn the collector negative-resistance.
xrcascode vbd2 base2 gnd rppd w=1u l=11.4u b=0 ; 3 kohm: keeps Qd1 at 0.7 V Vce at slow_hot
xccascode base2 gnd cap_cmim w=30u l=30u ; 1.35 pF: 5 ohm at 24 GHz
cvbd2 vbd2 gnd 20f ; wire estimate

* WAKE PRECHARGE
* The wake pulse joins the cascode base straight to its precharged feed, so Qd2's base is up
* within 2 ns, before Qd1's base (slowed by the input DC block) lets current flow. The bleed holds
* the collector feed down over the wake and preset pulses while Qd1's current comes up, so that
* Qd2 never conducts with its collector near vdd.
xmwake_inverter_p wake_b wake vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; small: 30 um of bypass and charge gates
xmwake_inverter_n wake_b wake gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; half of pmos
xmcascode_bypass_p vbd2 wake_b base2 vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=9.6p ad=3.8p ps=41.92u pd=20.76u ; with the nmos: the base crosses 0 to 2 V
xmcascode_bypass_n vbd2 wake base2 gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; the low part, where the pmos is off
xmpreset_inverter_p preset_b preset vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; small: one 2 um gate
xmpreset_inverter_n preset_b preset gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; half of pmos

* feed bleed
* The iref copies, and so Qd1's current, come up 10 to 20 ns after the enable edge. The bleed's
* gate is charged over both pulses and decays after them, so the bleed hands the feed over to Qd1.
xmbleed_charge_wake bleed_gate wake_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; charges 0.15 pF in about 1 ns against 70 uA in the resistor
xmbleed_charge_preset bleed_gate preset_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; as the wake side
xrbleed_gate bleed_gate gnd gnd rppd w=0.5u l=96u b=0 ; 50 kohm, and no charge in power-down
xcbleed_gate bleed_gate gnd cap_cmim w=14.5u l=14.5u ; 0.3 pF with the gate: 20 ns decay
xrfeed_bleed vfeed feed_bleed gnd rppd w=4u l=8.5u b=0 ; 560 ohm: Qd2 under 1.6 V at a tenth of its current at 3.6 V
xmfeed_bleed feed_bleed bleed_gate gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u ; about 60 ohm

* COLLECTOR FEED

* supply drop
xrfeed vdd vfeed gnd rppd w=10u l=10.3u b=0 ; 275 ohm: 1.2 V at 4.5 mA, 10u wide for current
xcfeed vfeed gnd cap_cmim w=50u l=50u ; 3.75 pF: 2 ohm at 24 GHz
ccol col gnd 5f ; wire estimate

.ends pa_driver
