* The deck that includes this file sets amp (the peak of vrf) and window (24 carrier cycles),
* and carries reached and moved from the level below.
* Each level runs until the stack current moves less than 0.5 % over its last
* 5 ns, doubling up to 48 ns. It starts from the length that the level below
* ended at (24 ns when that level moved 0.15 % or more), since a harder drive
* settles no sooner. The record is kept from 6 ns before the end, and the post
* script judges the settling again from it.
alter @vrf[sin] = [ 0 $&amp 24.125e9 ]
let length = reached
if moved > 0.15
  if length < 24n
    let length = 24n
  end
end
let done = 0
while done = 0
  let keep = length - 6n
  tran 1p $&length $&keep 1p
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
  end
end
let reached = length
