.subckt pa_top rfin rfout vdd gnd en mode iref vdet
xctrl en mode vdd gnd on on_b hi hi_b wake ready_b preset pa_ctrl
xbias iref on on_b hi hi_b wake ready_b preset vdd gnd vs vb1 vbd1 vbd2 lad foot pgate pa_bias
xmatch_in rfin b gnd limit pa_match_in
xdriver b vbd1 vbd2 col vfeed vdd gnd wake preset pa_driver
xmatch_inter col vfeed b1 gnd pa_match_inter
xstack b1 vb1 out lad foot gnd pa_stack
xmatch_out out vdd vs rfout gnd pa_match_out
xdetector out col iref pgate vdd gnd vdet limit wake preset pa_detector
.ends pa_top
