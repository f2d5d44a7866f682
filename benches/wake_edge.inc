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
ven en_s 0 pulse(0 {vdd} 20n 1n 1n 1 2)
ren en_s en 1k
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF PORTS, IDLE
rsrc rfin 0 50
rload rfout 0 50

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(en) v(vsup) i(vsup) v(vdd) v(xdut.vs) v(xdut.vfeed)
.include benches/wake_devices.inc
tran 50p 320n 0 50p
let vsup = v(vsup)
let isup = -i(vsup)
let istack = v(vdd) - v(xdut.vs)
let idriver = v(vdd) - v(xdut.vfeed)
let en = v(en)
.include benches/wake_device_columns.inc
wrdata wake.txt en vsup isup istack idriver vce_q1 vbe_q1 vce_q2 vbe_q2 vce_q3 vbe_q3 vce_f2 vbe_f2 vce_d1 vbe_d1 vce_d2 vbe_d2 vce_foot_replica vbe_foot_replica
.endc
