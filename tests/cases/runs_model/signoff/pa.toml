kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.0
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[bench]]
name = "sp_high"
deck = "benches/sp_high.sp"

[[bench]]
name = "sp_low"
deck = "benches/sp_low.sp"

[[bench]]
name = "large_high"
deck = "benches/large_high.sp"

[[bench]]
name = "wake_high"
deck = "benches/wake_high.sp"

[[bench]]
name = "wake_low"
deck = "benches/wake_low.sp"

[[bench]]
name = "off"
deck = "benches/off.sp"

[[bench]]
name = "burst_high"
deck = "benches/burst_high.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"
cell = ["pa_stack"]

[[spec]]
name = "gain_high"
figure = "sp_high.gain_db"
min = 9
unit = "dB"
about = "small-signal gain, high mode"

[[spec]]
name = "gain_low"
figure = "sp_low.gain_db"
min = 6
unit = "dB"
about = "small-signal gain, low mode"

[[spec]]
name = "p1db_high"
figure = "large_high.p1db_dbm"
min = 8
unit = "dBm"
about = "output P1dB, high mode"

[[spec]]
name = "vce_high"
figure = "large_high.vce_max_v"
max = 1.6
unit = "V"
about = "highest peak Vce of any HBT up to P1dB, high mode"

[[spec]]
name = "p1db_high_mismatch"
figure = "large_high.p1db_dbm"
min = 8
unit = "dBm"
samples = 2
about = "output P1dB, high mode, every mismatch sample"

[[spec]]
name = "wake_high"
figure = "wake_high.t_wake_ns"
max = 100
unit = "ns"
about = "wake-up, high mode"

[[spec]]
name = "wake_low"
figure = "wake_low.t_wake_ns"
max = 100
unit = "ns"
about = "wake-up, low mode"

[[spec]]
name = "idd_high"
figure = "wake_high.idd_ma"
max = 40
unit = "mA"
corners = ["tt"]
reason = "typical corner"
about = "supply current, high mode"

[[spec]]
name = "idd_low"
figure = "wake_low.idd_ma"
max = 12
unit = "mA"
corners = ["tt"]
reason = "typical corner"
about = "supply current, low mode"

[[spec]]
name = "function_tt"
figure = "burst_high.gain_db"
min = 9
unit = "dB"
corners = ["tt"]
reason = "typical corner first"
about = "burst gain, high mode"

[[spec]]
name = "function"
figure = "burst_high.gain_db"
min = 9
unit = "dB"
about = "burst gain, high mode"

[[spec]]
name = "ipd"
figure = "off.ipd_ua"
max = 2
unit = "uA"
corners = ["slow_hot"]
reason = "hot corner"
about = "power-down current"

[[spec]]
name = "ipd_mode_open"
figure = "off.ipd_mode_open_ua"
max = 2
unit = "uA"
corners = ["slow_hot"]
reason = "hot corner"
about = "power-down current, mode open"

[[spec]]
name = "model_p1db"
figure = "model.p1db_error_db"
max = 1
unit = "dB"
about = "model P1dB against the transistor P1dB"
