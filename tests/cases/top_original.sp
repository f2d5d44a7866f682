.subckt top rfin rfout vdd gnd
xbias vdd gnd vb1 bias ; comment
xstack rfin vb1 rfout
+ gnd stack
xcap vdd gnd decouple
.ends top
