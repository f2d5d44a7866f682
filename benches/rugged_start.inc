* Control lines that start the rugged decks, before their load tables.
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) i(vload) v(vdd) v(xdut.vs) v(xdut.out) v(xdut.col) v(xdut.xdriver.mid) v(xdut.xstack.n1) v(xdut.xstack.n2) v(xdut.xstack.f2c) v(xdut.xstack.f2) v(xdut.xbias.amplifier)

let index = 0
let resistance = 0
let inductance = 0
let capacitance = 0

* settling
* Each load starts at 16 ns, doubles while the stack current still moves 0.5 % in the last
* 5 ns, and stops at 48 ns. Each load's loop amplifier starts at the load before's value.
* The first load starts from the operating point without RF and runs 48 ns at once, since at
* the fast corners it still moved 6 to 12 % over the last 5 ns of 16 ns and 4 to 5 % of 32 ns.
let amp = 0.63246
let window = 24/24.125e9
let moved = 0
let reached = 48n
let loop_v = 0

