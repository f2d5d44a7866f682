quiet_low: ring-down after current kicks with no RF, low mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc 0
.param high_mode=0

.include benches/operating_point.inc
.include benches/quiet_kick.inc
.end
