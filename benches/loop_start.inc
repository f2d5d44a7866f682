* LOOP START
* benches/level_settle.inc sets loop_start from the level below before each level.
.param loop_start=0
.ic v(xdut.xbias.amplifier)={loop_start}
