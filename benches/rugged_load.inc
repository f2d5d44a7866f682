* One load of the rugged decks; the deck steps index and names the load.
  let resistance = resistances[index]
  let inductance = inductances[index]
  let capacitance = capacitances[index]
  alterparam load_resistance = $&resistance
  alterparam load_inductance = $&inductance
  alterparam load_capacitance = $&capacitance
  let reached = 16n
  .include benches/level_settle.inc
  echo "load $load: $&length s, stack current moved $&moved % in the last 5 ns"

  let source = v(src)
  let output = v(rfout)
  let iload = i(vload)
  let vce_q1 = v(xdut.xstack.n1)
  let vce_q2 = v(xdut.xstack.n2) - v(xdut.xstack.n1)
  let vce_q3 = v(xdut.out) - v(xdut.xstack.n2)
  let vce_f2 = v(xdut.xstack.f2c) - v(xdut.xstack.f2)
  let vce_d1 = v(xdut.xdriver.mid)
  let vce_d2 = v(xdut.col) - v(xdut.xdriver.mid)
  wrdata load_{$load}.txt source output iload vsense vce_q1 vce_q2 vce_q3 vce_f2 vce_d1 vce_d2
  let index = index + 1
