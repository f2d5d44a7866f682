* The macro and its pins for the wake decks. The deck that includes this file drives mode_s
* and sets en_delay, the time of the enable edge.
xdut rfin rfout vdd 0 en mode iref vdet pa_top

* ADC LOAD
rvdet vdet 0 100k
cvdet vdet 0 1p

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd_l 0.2
lsup vdd_l vdd 0.2n

* CONTROL PINS
ven en_s 0 pulse(0 {vdd} {en_delay} 1n 1n 1 2)
ren en_s en 1k
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p
