quiet_high: ring-down after current kicks with no RF, high mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc {vdd}

.include benches/quiet_kick.inc
.end
