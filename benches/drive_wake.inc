* The deck that includes this file drives mode_s.
* The enable edge comes at 4 ns, after two cycles of the source have passed into the macro, and
* the record runs 126 ns past it: the slowest wake (72.6 ns at slow_hot) and 50 ns of the burst.
.param en_delay=4n
.include benches/wake_dut.inc

* RF
* 0 dBm available from 50 ohm, running from the start of the record.
vrf src 0 dc 0 sin(0 0.6325 24.125e9)
rsrc src rfin 50
rload rfout 0 50

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save v(en) v(vsup) v(xdut.limit)
.include benches/wake_devices.inc
tran 1p 130n 0 1p
let en = v(en)
let vsup = v(vsup)
let limit = v(xdut.limit)
.include benches/wake_device_columns.inc
wrdata drive.txt en vsup limit $device_columns
.endc
