* The deck that includes this file sets driver_ohm and driver_farad, the driver's output
* resistance and capacitance in parallel form at the carrier, from a small-signal run of the
* whole amplifier at the same corner (benches/model_probed.inc).

* STACK BLOCK
.subckt model_stack_block col vfeed rfout vdd gnd en mode iref
xctrl en mode vdd gnd on on_b hi hi_b wake ready_b preset pa_ctrl
xbias iref on on_b hi hi_b wake ready_b preset vdd gnd vs vb1 vbd1 vbd2 lad foot pgate pa_bias
xmatch_inter col vfeed b1 gnd pa_match_inter
xstack b1 vb1 out lad foot gnd pa_stack
xmatch_out out vdd vs rfout gnd pa_match_out
* The detector loads out as in pa_top.
xdetector out col iref pgate vdd gnd vdet limit wake preset pa_detector
rvdet vdet gnd 100k
cvdet vdet gnd 1p
.ends model_stack_block
xdut col vfeed rfout vdd 0 en mode iref model_stack_block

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

* DRIVER IN ITS PLACE
* The driver's output capacitance is over a quarter of what the interstage coil resonates, so
* it stands beside the resistance. Without it the Q1 bases would see a detuned interstage.
vrf src 0 dc 0 ac 1 sin(0 1m 24.125e9)
cblock src drive 100p ; DC block, 0.07 ohm at the carrier
rdriver drive col {driver_ohm} ; driver output resistance at the carrier
cdriver drive col {driver_farad} ; driver output capacitance at the carrier
xrfeed vdd vfeed 0 rppd w=10u l=10.3u b=0 ; the driver's own collector feed
xcfeed vfeed 0 cap_cmim w=50u l=50u ; the driver's own feed decoupling

* LOAD
rload rfout 0 50

.option method=gear
