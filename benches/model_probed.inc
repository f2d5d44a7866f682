* The whole amplifier with a probe between the driver's collector and the interstage, for the
* driver's output admittance. The ammeter carries no voltage and the probe source no current
* until a run turns its ac on, so otherwise the circuit is pa_top's.

* PROBED AMPLIFIER
.subckt model_probed_top rfin rfout vdd gnd en mode iref vdet
xctrl en mode vdd gnd on on_b hi hi_b wake ready_b preset pa_ctrl
xbias iref on on_b hi hi_b wake ready_b preset vdd gnd vs vb1 vbd1 vbd2 lad foot pgate pa_bias
xmatch_in rfin b gnd limit pa_match_in
xdriver b vbd1 vbd2 driver_col vfeed vdd gnd wake preset pa_driver
vprobe col driver_col dc 0 ; ammeter into the driver
iprobe gnd col dc 0 ac 0 ; probe current into col
xmatch_inter col vfeed b1 gnd pa_match_inter
xstack b1 vb1 out lad foot gnd pa_stack
xmatch_out out vdd vs rfout gnd pa_match_out
xdetector out col iref pgate vdd gnd vdet limit wake preset pa_detector
.ends model_probed_top
xdut rfin rfout vdd 0 en mode iref vdet model_probed_top

* ADC LOAD
rvdet vdet 0 100k
cvdet vdet 0 1p

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd_l 0.2
lsup vdd_l vdd 0.2n

* CONTROL PINS
ven en_s 0 dc {vdd}
ren en_s en 1k
vmode mode_s 0 dc {vdd}
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF
vrf src 0 dc 0 ac 1 sin(0 1m 24.125e9)
rsrc src rfin 50
rload rfout 0 50
