.subckt pa_top rfin rfout vdd gnd en mode iref
xctrl en mode vdd gnd on on_b hi hi_b wake pa_ctrl
xbias iref on on_b hi hi_b wake vdd gnd vs vb1 vbd1 vbd2 lad foot pa_bias
xmatch_in rfin b gnd pa_match_in
xdriver b vbd1 vbd2 col vfeed vdd gnd pa_driver
xmatch_inter col vfeed b1 gnd pa_match_inter
xstack b1 vb1 out lad foot gnd pa_stack
xmatch_out out vdd vs rfout gnd pa_match_out
.ends pa_top
