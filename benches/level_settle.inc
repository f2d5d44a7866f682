* The deck that includes this file includes benches/loop_start.inc, sets amp
* (the peak of vrf) and window (24 carrier cycles), and carries reached, moved and loop_v from
* the level below (loop_v = 0 at the first level).
* Each level runs until the stack current moves less than 0.5 % over its last
* 5 ns, doubling from 8 ns up to 48 ns. It starts from the length that the level below
* ended at (16 ns when that level moved 0.15 % or more), since a harder drive
* settles no sooner. The record is kept from 6 ns before the first length, and the post
* script judges the settling again from it.

* warm start
* The loop amplifier's output, held by the compensation capacitors, starts where the level
* below left it. At 4 dB past P1dB at tt a level settled in 48 ns from the operating point
* without RF and in 24 ns from the level below's value. The first level takes the operating point's.
* A vector made after an analysis lives in that analysis's plot and is lost to later ones, so
* the value goes back to const, where the deck's own vectors live. .ic holds only in a transient.
if loop_v = 0
  op
  let operating = v(xdut.xbias.amplifier)
  setplot const
  let loop_v = op1.operating
end
alterparam loop_start = $&loop_v
reset
alter @vrf[sin] = [ 0 $&amp 24.125e9 ]

* settling
* One transient runs to 48 ns and stops at each length that the rule reaches. A level that has
* not settled resumes from where it stopped, so a doubling costs only the added nanoseconds.
let length = reached
if moved > 0.15
  if length < 16n
    let length = 16n
  end
end
let keep = length - 6n
let done = 0
delete all
stop when time > $&length
tran 1p 48n $&keep 1p
while done = 0
  let early_to = length - 5n
  let early_from = early_to - window
  let late_from = length - window
  let vsense = v(vdd) - v(xdut.vs)
  meas tran sense_early avg vsense from=$&early_from to=$&early_to
  meas tran sense_late avg vsense from=$&late_from to=$&length
  let moved = abs(sense_late/sense_early - 1)*100
  if moved < 0.5
    let done = 1
  end
  if length > 40n
    let done = 1
  end
  if done = 0
    let length = 2*length
    if length > 48n
      let length = 48n
    end
    delete all
    stop when time > $&length
    resume
  end
end
delete all
let reached = length
meas tran loop_v avg v(xdut.xbias.amplifier) from=$&late_from to=$&length
