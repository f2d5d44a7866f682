kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 3.0
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "passives_slow"
process = "ff"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "bcs"

[[bench]]
name = "sp_high"
deck = "benches/sp_high.sp"

[[spec]]
name = "gain_high"
figure = "sp_high.gain_db"
min = 9
unit = "dB"
about = "small-signal gain, high mode"
