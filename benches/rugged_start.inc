* Control lines that start the rugged decks, before their load tables.
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) i(vload) v(vdd) v(xdut.vs) v(xdut.out) v(xdut.col) v(xdut.xdriver.mid) v(xdut.xstack.n1) v(xdut.xstack.n2) v(xdut.xstack.f2c) v(xdut.xstack.f2) v(xdut.xbias.amplifier)

let index = 0
let resistance = 0
let inductance = 0
let capacitance = 0

* settling
* Each load runs from 16 ns, doubles while the stack current still moves 0.5 % in the last 5 ns,
* and stops at 48 ns, continuing one transient (benches/level_settle.inc). Each load's loop
* amplifier starts at the load before's value, the first at the operating point without RF.
let amp = 0.63246
let window = 24/24.125e9
let moved = 0
let loop_v = 0

