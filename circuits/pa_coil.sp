.subckt pa_coil a b l=0.45n
L1 a mid {l}
R1 mid b {2*3.14159265*24.125e9*l/15}  ; Q = 15 at the carrier
.ends pa_coil
