* HBT TERMINALS
* Each HBT's collector, base and emitter nets for the wake records. The kit's devices are
* renumbered in the extracted core, so a device's current is read from its base-emitter voltage.
save v(xdut.b1) v(xdut.xstack.n1) v(xdut.xstack.b2) v(xdut.xstack.n2) v(xdut.xstack.b3) v(xdut.out)
save v(xdut.xstack.f2c) v(xdut.xstack.t2) v(xdut.xstack.f2)
save v(xdut.xdriver.base1) v(xdut.xdriver.mid) v(xdut.xdriver.base2) v(xdut.col)
save v(xdut.foot) v(xdut.xstack.rb) v(xdut.xstack.foot2)
