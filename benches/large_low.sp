large_low: one transient per input level, low mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc 0
.param high_mode=0
.csparam start_dbm = -50

.include benches/operating_point.inc
.include benches/large_sweep.inc
.end
