* The deck that includes this file drives mode_s and sets start_dbm, the first level.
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
rmode mode_s mode 1k

* BIAS REFERENCE
iiref 0 iref dc 100u
riref iref 0 1meg
ciref iref 0 0.2p

* RF
vrf src 0 dc 0 sin(0 1m 24.125e9)
rsrc src rfin 50
rload rfout 0 50

.option method=gear
.include benches/loop_start.inc
.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) i(vsup) v(vsup) v(vdd) v(xdut.vs) v(xdut.out) v(xdut.col) v(xdut.xdriver.mid) v(xdut.xstack.n1) v(xdut.xstack.n2) v(xdut.xstack.f2c) v(xdut.xstack.f2) v(xdut.xbias.amplifier) v(vdet)
* the nodes of benches/large_device_columns.inc
save v(xdut.foot) v(xdut.xstack.foot2) v(xdut.xstack.foot1) v(xdut.vbd1) v(xdut.xbias.replica_base)
save v(xdut.xdetector.vdet_lift) v(xdut.xdetector.vdet_diode) v(xdut.xdetector.vdet_zero) v(xdut.xdetector.vdet_collector) v(xdut.xdetector.vdet_follower) v(xdut.xdetector.vdet_emitter)
save v(xdut.xdetector.limit_floor) v(xdut.xdetector.limit_reference) v(xdut.xdetector.limit_collector)

* level stepping
* The second level is 2 dB above the first, then 4 dB steps while the gain has fallen
* less than 0.05 dB from the first level's, 2 dB steps until it has fallen 0.3 dB, 1 dB steps to 0.6 dB,
* 0.5 dB steps to 1.2 dB of compression, then one 8 dB step past it for Psat; bounded at 32 levels.
* That last level starts at 48 ns, since every corner's level 4 dB past P1dB took 24 or 48 ns.
* The deck sets the first level, start_dbm, at least 12 dB below the lowest P1dB input of its mode.
let pin = start_dbm
let n = 0
let stage = 0
let past = 0
let gain0 = 0
let omega = 2*pi*24.125e9
let window = 24/24.125e9
let moved = 0
let reached = 8n
let loop_v = 0
while n < 32

  * settling
  let amp = 2*sqrt(2*50*1e-3*10^(pin/10))
  .include benches/level_settle.inc
  echo "level $&n at $&pin dBm: $&length s, stack current moved $&moved % in the last 5 ns"

  let source = v(src)
  let output = v(rfout)
  let isup = -i(vsup)
  let vsup = v(vsup)
  let vdet = v(vdet)
  .include benches/large_device_columns.inc
  wrdata level_{$&n}.txt source output isup vsup vsense vdet vce_q1 vce_q2 vce_q3 vce_f2 vce_foot_replica vce_foot_upper vce_foot_lower vce_d1 vce_d2 vce_driver_reference vce_replica vce_vdet_level vce_vdet_reference vce_vdet_cascode vce_vdet_follower vce_limit_floor vce_limit_reference vce_limit_out vce_limit_col

  let oc = output*cos(omega*time)
  let os = output*sin(omega*time)
  meas tran occ avg oc from=$&late_from to=$&length
  meas tran oss avg os from=$&late_from to=$&length
  let gain = 10*log10((2*sqrt(occ^2+oss^2))^2/100/1e-3) - pin
  echo "level $&n at $&pin dBm: gain $&gain dB"
  if n = 0
    let gain0 = gain
  end
  let compression = gain0 - gain
  let n = n + 1
  if stage = 0
    if compression > 0.3
      let stage = 1
    end
  end
  if stage = 1
    if compression > 0.6
      let stage = 2
    end
  end
  if stage = 2
    if compression > 1.2
      let stage = 3
    end
  end
  if stage = 3
    let past = past + 1
    if past > 1
      break
    end
  end
  let step = 2
  if stage = 0
    if n > 1
      if compression < 0.05
        let step = 4
      end
    end
  end
  if stage = 3
    let step = 8
    let reached = 48n
  end
  if stage = 1
    let step = 1
  end
  if stage = 2
    let step = 0.5
  end
  let pin = pin + step
end
.endc
