* The deck that includes this file drives mode_s.
xdut rfin rfout vdd 0 en mode iref vdet pa_top

* ADC LOAD
rvdet vdet 0 100k
cvdet vdet 0 1p

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd_l 0.2
lsup vdd_l vdd 0.2n

* CONTROL PINS
ven en_s 0 dc {vdd}
ren en_s en 1k
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF PORTS, IDLE
rsrc rfin 0 50
rload rfout 0 50

* KICKS
* Each kick is a 20 ps current pulse, half a carrier period, so it excites every mode up to
* about 50 GHz. The second lands 0.37 ns after the first, off the carrier's phase.
ikick_base 0 xdut.b1 pulse(0 1m 1n 5p 5p 15p 1) ; 20 fC into the Q1 bases
ikick_output 0 rfout pulse(0 1m 1.37n 5p 5p 15p 1) ; 20 fC into the load, about 0.3 V at rfout

* Gear damps a mode near the carrier at these steps, so the ring-down runs with trapezoidal
* integration and 0.5 ps steps, 83 a carrier period.
.option method=trap
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.b1)
tran 0.5p 15n 0 0.5p
let output = v(rfout)
let base = v(xdut.b1)
wrdata quiet.txt output base
.endc
