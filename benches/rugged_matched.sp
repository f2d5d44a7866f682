rugged_matched: 0 dBm available into 50 ohm and 2:1 at 0 and 45 degrees, high mode
.include circuits/pa_top.sp
.include benches/rugged.inc
.control
.include benches/rugged_start.inc

* load table
compose resistances values 50 100 69.476
compose inductances values 4.352e-12 4.352e-12 247.42e-12
compose capacitances values 10e-12 10e-12 10e-12

foreach load matched vswr2_0 vswr2_45
  .include benches/rugged_load.inc
end
.endc
.end
