sp_low: S-parameters from 1 to 60 GHz, low mode
.include circuits/pa_top.sp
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
vmode mode_s 0 dc 0
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* OPERATING POINT
.param high_mode=0
.include benches/operating_point.inc

.control
set wr_singlescale
set wr_vecnames
sp lin 473 1e9 60e9
let re11 = real(s_1_1)
let im11 = imag(s_1_1)
let re12 = real(s_1_2)
let im12 = imag(s_1_2)
let re21 = real(s_2_1)
let im21 = imag(s_2_1)
let re22 = real(s_2_2)
let im22 = imag(s_2_2)
wrdata sp.txt re11 im11 re12 im12 re21 im21 re22 im22
.endc
.end
