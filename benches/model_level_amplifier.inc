* The deck that includes this file sets pin, n, reached, moved and loop_v.
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) i(vsup) v(vsup) v(vdd) v(xdut.vs) v(xdut.b1) v(xdut.out) v(xdut.col) v(xdut.xdriver.mid) v(xdut.xstack.n1) v(xdut.xstack.n2) v(xdut.xstack.f2c) v(xdut.xstack.f2) v(xdut.xbias.amplifier) v(vdet)
let window = 24/24.125e9

* settling
let amp = 2*sqrt(2*50*1e-3*10^(pin/10))
.include benches/level_settle.inc
echo "level $&n at $&pin dBm: $&length s, stack current moved $&moved % in the last 5 ns"

* record
* The columns are large_sweep's (vdet among them), the Q1 bases and the loop node.
let source = v(src)
let output = v(rfout)
let base = v(xdut.b1)
let isup = -i(vsup)
let vsup = v(vsup)
let vdet = v(vdet)
let vce_q1 = v(xdut.xstack.n1)
let vce_q2 = v(xdut.xstack.n2) - v(xdut.xstack.n1)
let vce_q3 = v(xdut.out) - v(xdut.xstack.n2)
let vce_f2 = v(xdut.xstack.f2c) - v(xdut.xstack.f2)
let vce_d1 = v(xdut.xdriver.mid)
let vce_d2 = v(xdut.col) - v(xdut.xdriver.mid)
let loop = v(xdut.xbias.amplifier)
wrdata level_{$&n}.txt source output isup vsup vsense vdet vce_q1 vce_q2 vce_q3 vce_f2 vce_d1 vce_d2 base loop
