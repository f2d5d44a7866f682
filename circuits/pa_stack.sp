.subckt pa_stack b1 vb1 out lad foot gnd

* Q1, COMMON EMITTER
* The ballast is one segment a device, drawn beside it.
xq1a n1 b1 gnd gnd npn13G2 Nx=10 ; 30 units: 0.7 mA a unit at 21 mA
xq1b n1 b1 gnd gnd npn13G2 Nx=10
xq1c n1 b1 gnd gnd npn13G2 Nx=10
xrball_a vb1 b1 gnd rppd w=0.5u l=8.6u b=0 ; 4.5 kohm, 1.5 kohm for the three
xrball_b vb1 b1 gnd rppd w=0.5u l=8.6u b=0
xrball_c vb1 b1 gnd rppd w=0.5u l=8.6u b=0

* Q2
xq2a n2 b2 n1 gnd npn13G2 Nx=10 ; same density as Q1
xq2b n2 b2 n1 gnd npn13G2 Nx=10
xq2c n2 b2 n1 gnd npn13G2 Nx=10
xc2 b2 c2d cap_cmim w=13u l=13u ; 260 fF: equal swing with Cbc in place
xrd2 c2d gnd gnd rppd w=4u l=0.6u b=0 ; 40 ohm damping

* Q3
xq3a out b3 n2 gnd npn13G2 Nx=10 ; same density as Q1
xq3b out b3 n2 gnd npn13G2 Nx=10
xq3c out b3 n2 gnd npn13G2 Nx=10
xc3 b3 c3d cap_cmim w=8u l=8u ; 100 fF: equal swing with Cbc in place
xrd3 c3d gnd gnd rppd w=4u l=0.6u b=0 ; 40 ohm damping

* Q2 FOLLOWER
xqf2 f2c t2 f2 gnd npn13G2 Nx=1 ; base current of Q2 only
xrf2c lad f2c gnd rppd w=0.5u l=2u b=0 ; 1 kohm collector drop: Vce below 1.6 V
xrf2pd f2 gnd gnd rppd w=0.5u l=38u b=0 ; 20 kohm: 0.1 mA standing current
xrf2 f2 b2 gnd rppd w=0.5u l=3.8u b=0 ; 2 kohm feed: twice the Q3 feed

* Q3 FEED
xrf3 t3 b3 gnd rppd w=0.5u l=1.9u b=0 ; 1 kohm feed, 2.4 times X(C3)

* LADDER
* The replica sits in the foot, so its base-current drop lifts t3 by a third and t2 by two thirds of it.
xrla lad t3 gnd rppd w=0.5u l=3.6u b=0 ; Q3 tap
xrlb t3 t2 gnd rppd w=0.5u l=2.6u b=0 ; Q2 tap
xrlc t2 foot gnd rppd w=0.5u l=5.0u b=0 ; foot
xqr foot rb foot2 gnd npn13G2 Nx=1 ; one-unit replica
xrlift foot rb gnd rppd w=0.5u l=770u b=0 ; 400 kohm: base current of 1/145 the stack's
xqd2 foot2 foot2 foot1 gnd npn13G2 Nx=1 ; foot diodes
xqd1 foot1 foot1 gnd gnd npn13G2 Nx=1

.ends pa_stack
