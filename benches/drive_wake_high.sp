drive_wake_high: enable edge with a 0 dBm source already running, high mode
.include circuits/pa_top.sp

* MODE
vmode mode_s 0 dc {vdd}

.include benches/drive_wake.inc
.end
