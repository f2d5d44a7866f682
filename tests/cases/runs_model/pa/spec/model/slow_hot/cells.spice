* The cells of bench sp_high
* pa_driver
.subckt pa_driver in out vdd gnd
R0 in out 50
.ends
* pa_stack
.subckt pa_stack b1 vb1 out lad foot gnd
R0 b1 vb1 750
.ends
