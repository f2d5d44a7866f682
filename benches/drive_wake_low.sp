drive_wake_low: enable edge with a 0 dBm source already running, low mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc 0

.include benches/drive_wake.inc
.end
