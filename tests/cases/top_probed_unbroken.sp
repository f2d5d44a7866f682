* a copy whose stack still sits on vb1
.subckt top_probed rfin rfout vdd gnd vb1_bias vb1_stack
xbias vdd gnd vb1_bias bias
xstack rfin vb1 rfout gnd stack
xcap vdd gnd decouple
.ends top_probed
