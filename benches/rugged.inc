* The deck that includes this file sets the load tables of its loads (resistances,
* inductances, capacitances) and runs rugged_load.inc for each.
xdut rfin rfout vdd 0 en mode iref vdet pa_top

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
.param high_mode=1

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF
* 0 dBm available: 0.632 V peak open-circuit from 50 ohm
vrf src 0 dc 0 sin(0 0.63246 24.125e9)
rsrc src rfin 50

* LOAD
* Series R, L and C at 24.125 GHz, Z = 50 (1 + Gamma) / (1 - Gamma) with |Gamma| = 1/3.
* The element that carries no reactance of its own stays at 10 pF (-0.66 ohm) or 10 pH
* (+1.52 ohm), and the other takes that up, so X is exact at the carrier.
*
* | load      | Gamma        | R (ohm) | X (ohm) | L (pH)  | C (pF) |
* |-----------|--------------|---------|---------|---------|--------|
* | matched   | 0            | 50      | 0       | 4.352   | 10     |
* | vswr2_0   | 1/3 at 0     | 100     | 0       | 4.352   | 10     |
* | vswr2_45  | 1/3 at 45    | 69.476  | +36.845 | 247.42  | 10     |
* | vswr2_90  | 1/3 at 90    | 40      | +30     | 202.27  | 10     |
* | vswr2_270 | 1/3 at 270   | 40      | -30     | 10      | 0.2093 |
* | vswr2_315 | 1/3 at 315   | 69.476  | -36.845 | 10      | 0.1720 |
*
* rfout is DC blocked inside the macro, so the 1 Mohm across the capacitor gives every load
* node its DC path.
.param load_resistance=50 load_inductance=4.352p load_capacitance=10p
vload rfout load_in dc 0
rload load_in load_r {load_resistance}
lload load_r load_c {load_inductance}
cload load_c 0 {load_capacitance}
rload_dc load_c 0 1meg

.include benches/operating_point.inc

.option method=gear
.include benches/loop_start.inc
