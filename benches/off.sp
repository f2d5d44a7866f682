off: power-down current, mode high and mode open
.include circuits/pa_top.sp
xdut rfin rfout vdd 0 en mode iref vdet pa_top

* ADC LOAD
rvdet vdet 0 100k
cvdet vdet 0 1p
xopen rfin2 rfout2 vdd2 0 en2 mode2 iref2 vdet2 pa_top
rvdet2 vdet2 0 100k
cvdet2 vdet2 0 1p

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd_l 0.2
lsup vdd_l vdd 0.2n
vsup2 vsup2 0 {vdd}
rsup2 vsup2 vdd2_l 0.2
lsup2 vdd2_l vdd2 0.2n

* CONTROL PINS
* The second macro's mode pin is left open: only a 1 Tohm leak holds its DC level.
ven en_s 0 dc 0
ren en_s en 1k
vmode mode_s 0 dc {vdd}
rmode mode_s mode 1k
ven2 en2_s 0 dc 0
ren2 en2_s en2 1k
rmode2 mode2 0 1e12

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p
iiref2 0 iref2 dc 100u
riref2 iref2 0 1meg
ciref2 iref2 0 0.2p

* RF PORTS, IDLE
rsrc rfin 0 50
rload rfout 0 50
rsrc2 rfin2 0 50
rload2 rfout2 0 50

.option method=gear
.control
save i(vsup) i(ven) i(vmode) i(vsup2) i(ven2)
tran 0.5n 200n 0 0.5n
let ipd = -i(vsup) - i(ven) - i(vmode)
let ipd_open = -i(vsup2) - i(ven2)
meas tran ipd_a avg ipd from=150n to=200n
meas tran ipd_open_a avg ipd_open from=150n to=200n
let ipd_ua = ipd_a*1e6
let ipd_mode_open_ua = ipd_open_a*1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_mode_open_ua = $&ipd_mode_open_ua"
.endc
.end
