loop: loop gain of the stack current loop, both modes
.include circuits/pa_top.sp

* The loop is broken at vb1, between the bias follower and the Q1 ballast, in a copy of
* pa_top whose only difference is that break. The macro itself runs beside it in high
* mode, and the two vb1 operating points are printed together.
.subckt pa_top_probed rfin rfout vdd gnd en mode iref vdet vb1_bias vb1_stack
xctrl en mode vdd gnd on on_b hi hi_b wake ready_b preset pa_ctrl
xbias iref on on_b hi hi_b wake ready_b preset vdd gnd vs vb1_bias vbd1 vbd2 lad foot pgate pa_bias
xmatch_in rfin b gnd limit pa_match_in
xdriver b vbd1 vbd2 col vfeed vdd gnd wake preset pa_driver
xmatch_inter col vfeed b1 gnd pa_match_inter
xstack b1 vb1_stack out lad foot gnd pa_stack
xmatch_out out vdd vs rfout gnd pa_match_out
xdetector out col iref pgate vdd gnd vdet limit wake preset pa_detector
.ends pa_top_probed

xdut rfin rfout vdd 0 en on iref vdet pa_top

* ADC LOAD
rvdet vdet 0 100k
cvdet vdet 0 1p
xhigh rfin_h rfout_h vdd_h 0 en on iref_h vdet_h bias_h stack_h pa_top_probed
rvdet_h vdet_h 0 100k
cvdet_h vdet_h 0 1p
xlow rfin_l rfout_l vdd_l 0 en off iref_l vdet_l bias_l stack_l pa_top_probed
rvdet_l vdet_l 0 100k
cvdet_l vdet_l 0 1p

* PROBES
vinj_h stack_h bias_h dc 0 ac 1
iinj_h 0 stack_h dc 0 ac 0
vinj_l stack_l bias_l dc 0 ac 1
iinj_l 0 stack_l dc 0 ac 0

* SUPPLIES
vsup vsup 0 {vdd}
rsup vsup vdd_r 0.2
lsup vdd_r vdd 0.2n
vsup_h vsup_h 0 {vdd}
rsup_h vsup_h vdd_hr 0.2
lsup_h vdd_hr vdd_h 0.2n
vsup_l vsup_l 0 {vdd}
rsup_l vsup_l vdd_lr 0.2
lsup_l vdd_lr vdd_l 0.2n

* CONTROL PINS
ven en_s 0 dc {vdd}
ren en_s en 1k
von on_s 0 dc {vdd}
ron on_s on 1k
voff off_s 0 dc 0
roff off_s off 1k

* BIAS REFERENCES
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p
iiref_h 0 iref_h dc 100u
riref_h iref_h 0 1meg
ciref_h iref_h 0 0.2p
iiref_l 0 iref_l dc 100u
riref_l iref_l 0 1meg
ciref_l iref_l 0 0.2p

* RF PORTS, IDLE
rsrc rfin 0 50
rload rfout 0 50
rsrc_h rfin_h 0 50
rload_h rfout_h 0 50
rsrc_l rfin_l 0 50
rload_l rfout_l 0 50

* OPERATING POINT
* The starting values reach only the macro xdut, in high mode.
.param high_mode=1
.include benches/operating_point.inc

* The operating point of the three macros fails at fast_cold without a shunt on
* every node; 1 Tohm leaks a few pA, far below any bias current here.
.option method=gear rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
op
let vb1_macro_mv = v(xdut.vb1)*1e3
let vb1_probed_mv = v(stack_h)*1e3
echo "vb1_macro_mv = $&vb1_macro_mv"
echo "vb1_probed_mv = $&vb1_probed_mv"

* voltage injection
ac dec 20 100k 10g
let vbv_h_re = real(v(stack_h))
let vbv_h_im = imag(v(stack_h))
let ivv_h_re = real(-i(vinj_h))
let ivv_h_im = imag(-i(vinj_h))
let vbv_l_re = real(v(stack_l))
let vbv_l_im = imag(v(stack_l))
let ivv_l_re = real(-i(vinj_l))
let ivv_l_im = imag(-i(vinj_l))
set voltage_run = $curplot

* current injection
alter vinj_h ac = 0
alter vinj_l ac = 0
alter iinj_h ac = 1
alter iinj_l ac = 1
ac dec 20 100k 10g
let vbv_re = {$voltage_run}.vbv_h_re
let vbv_im = {$voltage_run}.vbv_h_im
let ivv_re = {$voltage_run}.ivv_h_re
let ivv_im = {$voltage_run}.ivv_h_im
let vbi_re = real(v(stack_h))
let vbi_im = imag(v(stack_h))
let ivi_re = real(-i(vinj_h))
let ivi_im = imag(-i(vinj_h))
wrdata loop_high.txt vbv_re vbv_im ivv_re ivv_im vbi_re vbi_im ivi_re ivi_im
let vbv_re = {$voltage_run}.vbv_l_re
let vbv_im = {$voltage_run}.vbv_l_im
let ivv_re = {$voltage_run}.ivv_l_re
let ivv_im = {$voltage_run}.ivv_l_im
let vbi_re = real(v(stack_l))
let vbi_im = imag(v(stack_l))
let ivi_re = real(-i(vinj_l))
let ivi_im = imag(-i(vinj_l))
wrdata loop_low.txt vbv_re vbv_im ivv_re ivv_im vbi_re vbi_im ivi_re ivi_im
.endc
.end
