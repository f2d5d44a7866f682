wake_high: enable edge with no RF, high mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc {vdd}

.include benches/wake_edge.inc
.end
