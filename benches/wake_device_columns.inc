* stack
let vce_q1 = v(xdut.xstack.n1)
let vbe_q1 = v(xdut.b1)
let vce_q2 = v(xdut.xstack.n2) - v(xdut.xstack.n1)
let vbe_q2 = v(xdut.xstack.b2) - v(xdut.xstack.n1)
let vce_q3 = v(xdut.out) - v(xdut.xstack.n2)
let vbe_q3 = v(xdut.xstack.b3) - v(xdut.xstack.n2)

* Q2 follower and the foot replica
let vce_f2 = v(xdut.xstack.f2c) - v(xdut.xstack.f2)
let vbe_f2 = v(xdut.xstack.t2) - v(xdut.xstack.f2)
let vce_foot_replica = v(xdut.foot) - v(xdut.xstack.foot2)
let vbe_foot_replica = v(xdut.xstack.rb) - v(xdut.xstack.foot2)

* driver
let vce_d1 = v(xdut.xdriver.mid)
let vbe_d1 = v(xdut.xdriver.base1)
let vce_d2 = v(xdut.col) - v(xdut.xdriver.mid)
let vbe_d2 = v(xdut.xdriver.base2) - v(xdut.xdriver.mid)

* the record's device columns, in the order of measure.conduction.columns()
set device_columns = ( vce_q1 vbe_q1 vce_q2 vbe_q2 vce_q3 vbe_q3 vce_f2 vbe_f2 vce_d1 vbe_d1 vce_d2 vbe_d2 vce_foot_replica vbe_foot_replica )
