* The deck that includes this file drives mode_s.
.param en_delay=20n
.include benches/wake_dut.inc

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
wrdata wake.txt en vsup isup istack idriver $device_columns
.endc
