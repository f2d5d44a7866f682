stack: the whole amplifier in high mode, levels that bracket P1dB
.include circuits/pa_top.sp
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
save v(src) v(rfout) i(vsup) v(vsup) v(vdd) v(xdut.vs) v(xdut.out) v(xdut.xstack.n1) v(xdut.xstack.n2) v(xdut.xbias.amplifier) v(vdet)

* LEVEL STEPPING
* The gain moves 17 dB between corners, so the levels follow the compression. The first
* level stays 12 dB below the lowest P1dB input, since P1dB is read against its gain.
* Coarse 3 dB steps run until the compression passes 0.5 dB. The compression of the last
* two coarse levels, taken as growing geometrically with the input level, then predicts
* the P1dB input, and fine 0.5 dB steps start 1 dB below it, run until the compression
* passes 1 dB and take one level more. A linear guess overshoots, since the compression
* grows faster than linearly near P1dB. Fine steps never repeat a coarse level.
let pin = -39
let n = 0
let stage = 0
let past = 0
let gain0 = 0
let coarse = 0
let last = 0
let over = 0
let omega = 2*pi*24.125e9
let window = 24/24.125e9
let moved = 0
let reached = 8n
let loop_v = 0
while n < 20

  * settling
  let amp = 2*sqrt(2*50*1e-3*10^(pin/10))
  .include benches/level_settle.inc
  echo "level $&n at $&pin dBm: $&length s, stack current moved $&moved % in the last 5 ns"

  * record
  let source = v(src)
  let output = v(rfout)
  let isup = -i(vsup)
  let vsup = v(vsup)
  let vce_q1 = v(xdut.xstack.n1)
  let vce_q2 = v(xdut.xstack.n2) - v(xdut.xstack.n1)
  let vce_q3 = v(xdut.out) - v(xdut.xstack.n2)
  let vdet = v(vdet)
  wrdata level_{$&n}.txt source output isup vsup vsense vdet vce_q1 vce_q2 vce_q3

  * gain and compression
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

  * next level
  if stage = 2
    let past = past + 1
    if past > 1
      break
    end
  end
  if stage = 1
    if compression > 1
      let stage = 2
      let past = 1
    end
  end
  let step = 0.5
  if stage = 0
    let step = 3
    if compression > 0.5
      let stage = 1
      let coarse = pin
      let start = pin + 0.5
      if last > 0.02
        if compression > 1.2*last
          let rise = 3*ln(1/last)/ln(compression/last)
          let start = floor(2*(pin - 3 + rise - 1))/2
        end
      end
      if compression > 1
        let over = 1
        if start < pin - 2.5
          let start = pin - 2.5
        end
        if start > pin - 0.5
          let start = pin - 0.5
        end
      else
        if start < pin + 0.5
          let start = pin + 0.5
        end
        if start > pin + 3
          let start = pin + 3
        end
      end
      let step = start - pin
    end
  end
  let last = compression
  let pin = pin + step
  if over = 1
    if pin > coarse - 0.25
      break
    end
  end
end
.endc
.end
