limit_loop: the limit's loop kicked while it holds a 0 dBm drive, high mode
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
vmode mode_s 0 dc {vdd}
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF
* 0 dBm into 50 ohm holds the limit engaged, the rugged bench's matched case, and every HBT's
* peak Vce is read over the 10 ns before the kick.
* 0 dBm available (0.6325 V peak open-circuit) from the first cycle, so the limit is engaged
* and settled by the kick. The kick raises the drive 2 dB for 1 ns from 36 ns, a few of the
* limit's ring periods (0.25 to 1.3 GHz in earlier designs), and then the drive is as before.
vamplitude amplitude 0 pwl(0 0.6325 36n 0.6325 36.05n 0.7962 37n 0.7962 37.05n 0.6325)
brf src 0 v = v(amplitude) * sin(2 * pi * 24.125e9 * time)
rsrc src rfin 50
rload rfout 0 50

.param high_mode=1
.include benches/operating_point.inc

* gmin and rshunt: with the limit's out rectifier disabled (tests/faults/limit_offset_sink_on_pgate.patch)
* the overdriven Qd2 stopped the fast_hot transient at 4.8 ns with timestep too small at the
* defaults; 1e-11 S at each junction and 1 Tohm at each node carry it through.
.option method=gear gmin=1e-11 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(xdut.limit) v(amplitude)
.include benches/wake_devices.inc
tran 1p 50n 0 1p
let limit = v(xdut.limit)
let amplitude = v(amplitude)
.include benches/wake_device_columns.inc
wrdata limit.txt limit amplitude $device_columns
.endc
.end
