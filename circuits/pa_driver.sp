.subckt pa_driver b vbd1 vbd2 col vfeed vdd gnd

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

* COLLECTOR FEED

* supply drop
xrfeed vdd vfeed gnd rppd w=10u l=10.3u b=0 ; 275 ohm: 1.2 V at 4.5 mA, 10u wide for current
xcfeed vfeed gnd cap_cmim w=50u l=50u ; 3.75 pF: 2 ohm at 24 GHz
ccol col gnd 5f ; wire estimate

.ends pa_driver
