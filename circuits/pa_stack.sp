.subckt pa_stack b1 vb1 out lad foot gnd

* Q1, COMMON EMITTER
* The ballast is one segment a device, drawn beside it.
xq1a n1 b1 gnd gnd npn13G2 Nx=10 ; 30 units: 0.9 mA a unit at 27 mA
xq1b n1 b1 gnd gnd npn13G2 Nx=10
xq1c n1 b1 gnd gnd npn13G2 Nx=10
xrball_a vb1 b1 gnd rppd w=0.5u l=8.485u b=0 ; 4.5 kohm, 1.5 kohm for the three
xrball_b vb1 b1 gnd rppd w=0.5u l=8.485u b=0
xrball_c vb1 b1 gnd rppd w=0.5u l=8.485u b=0

* Q2
xq2a n2 b2 n1 gnd npn13G2 Nx=10 ; same density as Q1
xq2b n2 b2 n1 gnd npn13G2 Nx=10
xq2c n2 b2 n1 gnd npn13G2 Nx=10
xc2 b2 c2d cap_cmim w=8.31u l=8.31u ; 105 fF with the drawn base wiring: Q1 takes more of the swing at fast_cold
xrd2 c2d gnd gnd rppd w=40u l=0.5u b=0 ; 5 ohm damping: 40 ohm set most of a 47 degree lag of Q2

* Q3
xq3a out b3 n2 gnd npn13G2 Nx=10 ; same density as Q1
xq3b out b3 n2 gnd npn13G2 Nx=10
xq3c out b3 n2 gnd npn13G2 Nx=10
xc3 b3 c3d cap_cmim w=5.11u l=5.11u ; 40 fF with 22 fF of drawn base wiring: Q3 under 1.6 V at fast_cold
xrd3 c3d gnd gnd rppd w=40u l=0.5u b=0 ; 5 ohm damping

* Q2 FOLLOWER
* The follower runs well under the stack's density, so its Vbe is short by about 80 mV.
* Its standing current through the emitter segment takes most of that back. The emitter
* segment and feed are kept low because Q2's base current crosses both, 0.06 V at slow_hot.
* The RF on b2 that reaches the follower's emitter is rectified by it and lifts Q1's DC by
* 0.02 to 0.04 V at P1dB, which lowers Q2's peak at fast_cold.
xqf2 f2c t2 f2 gnd npn13G2 Nx=1 ; 0.2 mA and Q2's base current
xrf2c lad f2c gnd rppd w=0.5u l=1.674u b=0 ; 1 kohm collector drop: Vce below 1.6 V
xrf2e f2 f2e gnd rppd w=1u l=1.479u b=0 ; 450 ohm: standing-current drop
xrf2 f2e b2 gnd rppd w=2u l=0.5u b=0 ; 100 ohm feed: less base-current drop at slow_hot, Q1 25 mV higher there
xrf2pd f2e gnd gnd rppd w=0.5u l=17.8u b=0 ; 9.3 kohm: 0.2 mA standing current
xct2 t2 gnd cap_cmim w=20u l=20u ; 0.6 pF: keeps the RF of b3 off the follower base

* Q3 FEED
xrf3 t3 b3 gnd rppd w=2u l=0.5u b=0 ; 100 ohm, with the Q3 tap about 600 ohm to AC ground, over five times X(C3)

* LADDER
* Q3's base current drops across its feed and the tap's Thevenin resistance. The replica lifts
* the foot, which reaches t3 as 0.33 of itself and t2 as 0.73.
* The span is 0.9 V at fast_hot, 0.66 V at fast_cold and under 0.2 V at the slow corners, so the
* taps set the division mostly at 3.6 V, where the peaks are set. The Q2 tap sits below a third
* of the span and moves DC from Q1 to Q2. The Q3 tap sits at two thirds, since the wcs cmim and
* the short tf at -40 C give Q3 a quarter more swing than the mean, and Q2 has the DC to spare.
xrla lad t3 gnd rppd w=1u l=3.173u b=0 ; 890 ohm: the three make 2.7 kohm, 0.1 mA at tt
xrlb t3 t2 gnd rppd w=1u l=3.908u b=0 ; 1080 ohm
xrlc t2 foot gnd rppd w=1u l=2.554u b=0 ; 730 ohm: taps at 0.27 and 0.67 of the span above the foot
xqr foot rb foot2 gnd npn13G2 Nx=1 ; one-unit replica at the stack's density
xrlift foot rb gnd rppd w=0.5u l=157u b=0 ; 81 kohm: 90 times the 900 ohm feed of Q3
xqd2 foot2 foot2 foot1 gnd npn13G2 Nx=1 ; foot diodes
xqd1 foot1 foot1 gnd gnd npn13G2 Nx=1

.ends pa_stack
