large_high: one transient per input level, high mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc {vdd}
.param high_mode=1
.csparam start_dbm = -38

.include benches/operating_point.inc
.include benches/large_sweep.inc
.end
