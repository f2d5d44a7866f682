* Starting values of every net but the driver's, for benches that drive the stack without it.

* pins and enable
.nodeset v(vdd)={vdd}
.nodeset v(en)={vdd}
.nodeset v(iref)=1.23
.nodeset v(xdut.on)={vdd}
.nodeset v(xdut.on_b)=0
.nodeset v(xdut.wake)=0
.nodeset v(xdut.xctrl.en_b)=0
.nodeset v(xdut.xctrl.enable)={vdd}
.nodeset v(xdut.xctrl.delay)={vdd}
.nodeset v(xdut.xctrl.delay_b)=0
.nodeset v(xdut.xctrl.wake_b)={vdd}
.nodeset v(xdut.xctrl.wake_series)={vdd-0.61+0.06*high_mode}
.nodeset v(xdut.xbias.wake_b)={vdd}
.nodeset v(xdut.xctrl.ready)={vdd}
.nodeset v(xdut.ready_b)=0
.nodeset v(xdut.xctrl.ready_delay)={vdd}
.nodeset v(xdut.xctrl.ready_delay_b)=0
.nodeset v(xdut.xctrl.preset_b)={vdd}
.nodeset v(xdut.preset)=0
.nodeset v(xdut.xbias.preset_b)={vdd}
.nodeset v(xdut.xbias.header_gate)=0

* bias references
.nodeset v(xdut.pgate)={vdd-1.21}
.nodeset v(xdut.vbd1)=0.82
.nodeset v(xdut.xbias.driver_base)=0.81
.nodeset v(xdut.vbd2)={1.93-0.07*high_mode}

* stack current loop
.nodeset v(xdut.lad)={vdd-0.03-0.12*high_mode}
.nodeset v(xdut.vs)={vdd-0.02-0.12*high_mode}
.nodeset v(xdut.xbias.reference)={vdd-0.02-0.12*high_mode}
.nodeset v(xdut.xbias.gate)={vdd-0.95-0.17*high_mode}
.nodeset v(xdut.xbias.amplifier)={1.66+0.17*high_mode}
.nodeset v(xdut.vb1)={0.81+0.12*high_mode}

* stack and ladder
.nodeset v(xdut.b1)={0.80+0.07*high_mode}
.nodeset v(xdut.xstack.n1)=1.08
.nodeset v(xdut.xstack.n2)={vdd-1.07-0.11*high_mode}
.nodeset v(xdut.out)={vdd-0.04-0.19*high_mode}
.nodeset v(xdut.xstack.b2)={1.88+0.05*high_mode}
.nodeset v(xdut.xstack.c2d)=0
.nodeset v(xdut.xstack.b3)={vdd-0.27-0.04*high_mode}
.nodeset v(xdut.xstack.c3d)=0
.nodeset v(xdut.xstack.f2c)={vdd-0.24-0.16*high_mode}
.nodeset v(xdut.xstack.f2)={vdd-1.32+0.08*high_mode}
.nodeset v(xdut.xstack.f2e)={1.88+0.06*high_mode}
.nodeset v(xdut.xstack.t2)={vdd-0.50+0.09*high_mode}
.nodeset v(xdut.xstack.t3)={vdd-0.27-0.03*high_mode}
.nodeset v(xdut.foot)={vdd-0.74+0.21*high_mode}
.nodeset v(xdut.xstack.rb)={vdd-0.78+0.12*high_mode}
.nodeset v(xdut.xstack.foot2)={1.67+0.08*high_mode}
.nodeset v(xdut.xstack.foot1)={0.84+0.04*high_mode}
