rugged_reactive: 0 dBm available into 2:1 at 90, 270 and 315 degrees, high mode
.include circuits/pa_top.sp
.include benches/rugged.inc
.control
.include benches/rugged_start.inc

* load table
compose resistances values 40 40 69.476
compose inductances values 202.27e-12 10e-12 10e-12
compose capacitances values 10e-12 0.2093e-12 0.1720e-12

foreach load vswr2_90 vswr2_270 vswr2_315
  .include benches/rugged_load.inc
end
.endc
.end
