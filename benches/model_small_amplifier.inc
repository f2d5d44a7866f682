* The deck that includes this file sets row, temperature, reference, points, start and stop.
set wr_singlescale
set wr_vecnames
option temp=$&temperature
alter iiref dc=$&reference

* operating point
op
let driver_a = i(l.xdut.xmatch_inter.xlfeed.l1)
let stack_a = i(l.xdut.xmatch_out.xlshunt.l1)
wrdata current_{$&row}.txt driver_a stack_a

* driver gain
alter @vrf[acmag]=1
alter @i.xdut.iprobe[acmag]=0
ac lin $&points $&start $&stop
let gain = v(xdut.b1)/v(src)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata gain_{$&row}.txt gain_re gain_im

* driver output admittance
alter @vrf[acmag]=0
alter @i.xdut.iprobe[acmag]=1
ac lin $&points $&start $&stop
let admittance = i(v.xdut.vprobe)/v(xdut.col)
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
wrdata admittance_{$&row}.txt admittance_re admittance_im
