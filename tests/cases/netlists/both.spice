* The cells of bench sp_high
* pa_stack, extracted by Magic
.subckt pa_stack b1 vb1 out lad foot gnd
C0 b1 gnd 12f
.ends
* pa_stack
.subckt pa_stack b1 vb1 out lad foot gnd
R0 b1 vb1 750
.ends
