* The deck that includes this file gives the whole amplifier with vrf as its 50 ohm source.
set wr_singlescale
set wr_vecnames

* ngspice runs .noise on the sparse solver only, so it is named in case KLU is the default.
option sparse
noise v(rfout) vrf lin 11 24e9 24.25e9
setplot noise1
let output = onoise_spectrum
let input = inoise_spectrum
wrdata noise.txt output input
