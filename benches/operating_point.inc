* OPERATING POINT
* Newton from zero drives the kit's HBT self-heating to a NaN temperature, so without these
* starting values the operating point rests on gmin stepping, which a small edit elsewhere can
* break. They are the typical corner's, relative to vdd where a net hangs from it; the deck sets
* high_mode to 1 or 0, and ngspice drops them once it converges. Benches that start in power-down
* do not pull them in.

.include benches/operating_point_stack.inc

* driver
.nodeset v(xdut.b)=0.81
.nodeset v(xdut.xdriver.base1)=0.81
.nodeset v(xdut.xdriver.base2)={1.91-0.07*high_mode}
.nodeset v(xdut.col)={vdd-1.26}
.nodeset v(xdut.vfeed)={vdd-1.25}
.nodeset v(xdut.xdriver.wake_b)={vdd}
.nodeset v(xdut.xdriver.preset_b)={vdd}
.nodeset v(xdut.xdriver.bleed_gate)=0
