* a copy that lacks the decoupling capacitor and feeds the stack from another net
.subckt top_probed rfin rfout vdd gnd vb1_bias vb1_stack
xbias vdd gnd vb1_bias bias
xstack rfin vb1_stack rfout vdd stack
.ends top_probed
