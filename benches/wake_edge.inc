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
* feed coils: Q3's collector current in pa_match_out's shunt coil, Qd2's in pa_match_inter's
save l.xdut.xmatch_out.xlshunt.l1#branch l.xdut.xmatch_inter.xlfeed.l1#branch
.include benches/wake_devices.inc
tran 50p 320n 0 50p
let vsup = v(vsup)
let isup = -i(vsup)
let sense_drop = v(vdd) - v(xdut.vs)
let feed_drop = v(vdd) - v(xdut.vfeed)
let stack_collector = i(l.xdut.xmatch_out.xlshunt.l1)
let driver_collector = i(l.xdut.xmatch_inter.xlfeed.l1)
let en = v(en)
.include benches/wake_device_columns.inc
wrdata wake.txt en vsup isup sense_drop feed_drop stack_collector driver_collector $device_columns
.endc
