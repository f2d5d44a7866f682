* The deck that includes this file gives the circuits (pa_top among them).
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
vmode mode_s 0 dc {vdd}
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF
vrf src 0 dc 0 ac 1 sin(0 1m 24.125e9)
rsrc src rfin 50
rload rfout 0 50

.option method=gear
