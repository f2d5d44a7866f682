burst_high: enable edge, then a -20 dBm burst 100 ns later, high mode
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
* en crosses half the supply at 10.5 ns; the burst starts at 110.5 ns.
ven en_s 0 pulse(0 {vdd} 10n 1n 1n 1 2)
ren en_s en 1k
vmode mode_s 0 dc {vdd}
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF
* -20 dBm available: 63.2 mV peak open-circuit from 50 ohm
vrf src 0 dc 0 sin(0 63.246m 24.125e9 110.5n)
rsrc src rfin 50
rload rfout 0 50

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)
tran 1p 112n 109n 2p
let source = v(src)
let output = v(rfout)
wrdata burst.txt source output
.endc
.end
