* The deck that includes this file sets row, temperature, reference, ohm, farad, points, start
* and stop.
set wr_singlescale
set wr_vecnames
option temp=$&temperature
alter iiref dc=$&reference
alter rdriver $&ohm
alter cdriver $&farad

* stack gain and drive
* The drive, the Q1 bases against vrf, sets the source of the stack's large-signal levels.
ac lin $&points $&start $&stop
let gain = v(rfout)/v(xdut.b1)
let gain_re = real(gain)
let gain_im = imag(gain)
let drive = v(xdut.b1)/v(src)
let drive_re = real(drive)
let drive_im = imag(drive)
wrdata gain_{$&row}.txt gain_re gain_im drive_re drive_im
