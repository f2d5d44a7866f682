* The cells of bench sp_high
* pa_stack, extracted by Magic
.subckt pa_stack b1 vb1 out lad foot gnd
C0 b1 gnd 12f
.ends
* pa_driver
.subckt pa_driver in out vdd gnd
R0 in out 50
.ends
