* The deck that includes this file sets amp, n, reached, moved and loop_v.
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) i(vsup) v(vsup) v(vdd) v(xdut.vs) v(xdut.b1) v(xdut.xbias.amplifier)
let window = 24/24.125e9

* settling
.include benches/level_settle.inc
echo "level $&n at $&amp V: $&length s, stack current moved $&moved % in the last 5 ns"

* record
let source = v(src)
let output = v(rfout)
let base = v(xdut.b1)
let isup = -i(vsup)
let vsup = v(vsup)
let loop = v(xdut.xbias.amplifier)
wrdata level_{$&n}.txt source output base isup vsup vsense loop
