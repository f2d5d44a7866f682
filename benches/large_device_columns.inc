* Every npn13G2 of the macro, as a peak-Vce column of the sweep's level records. Devices that
* share their three nodes (Q1a to Q1c, the driver's a and b halves) take one column; the line
* above each column names its instances (tests/test_device_columns.py holds the list whole).
* benches/large_sweep.inc saves every node that these columns read.

* stack
* devices: xstack xq1a xq1b xq1c
let vce_q1 = v(xdut.xstack.n1)
* devices: xstack xq2a xq2b xq2c
let vce_q2 = v(xdut.xstack.n2) - v(xdut.xstack.n1)
* devices: xstack xq3a xq3b xq3c
let vce_q3 = v(xdut.out) - v(xdut.xstack.n2)
* devices: xstack xqf2
let vce_f2 = v(xdut.xstack.f2c) - v(xdut.xstack.f2)
* devices: xstack xqr
let vce_foot_replica = v(xdut.foot) - v(xdut.xstack.foot2)
* devices: xstack xqd2
let vce_foot_upper = v(xdut.xstack.foot2) - v(xdut.xstack.foot1)
* devices: xstack xqd1
let vce_foot_lower = v(xdut.xstack.foot1)

* driver
* devices: xdriver xqgain_a xqgain_b
let vce_d1 = v(xdut.xdriver.mid)
* devices: xdriver xqcascode_a xqcascode_b
let vce_d2 = v(xdut.col) - v(xdut.xdriver.mid)

* bias
* devices: xbias xqdriver_reference
let vce_driver_reference = v(xdut.vbd1)
* devices: xbias xqreplica
let vce_replica = v(xdut.xbias.replica_base)

* detector: vdet
* devices: xdetector xqvdet_level
let vce_vdet_level = v(xdut.xdetector.vdet_lift) - v(xdut.xdetector.vdet_diode)
* devices: xdetector xqvdet_reference
let vce_vdet_reference = v(xdut.xdetector.vdet_diode) - v(xdut.xdetector.vdet_zero)
* devices: xdetector xqvdet_cascode
let vce_vdet_cascode = v(xdut.xdetector.vdet_collector) - v(xdut.xdetector.vdet_follower)
* devices: xdetector xqvdet
let vce_vdet_follower = v(xdut.xdetector.vdet_follower) - v(xdut.xdetector.vdet_emitter)

* detector: limit
* devices: xdetector xqlimit_floor
let vce_limit_floor = v(xdut.xdetector.limit_floor)
* devices: xdetector xqlimit_reference
let vce_limit_reference = v(xdut.xdetector.limit_reference) - v(xdut.xdetector.limit_floor)
* devices: xdetector xqlimit_out
let vce_limit_out = v(xdut.xdetector.limit_collector) - v(xdut.xdetector.limit_floor)
* devices: xdetector xqlimit_col
let vce_limit_col = v(xdut.xdetector.limit_collector) - v(xdut.xdetector.limit_floor)
