wake_low: enable edge with no RF, low mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc 0

.include benches/wake_edge.inc
.end
