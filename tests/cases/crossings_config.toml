[[corner]]
name = "slow_cold_typical"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "fast_wcs_hot"
process = "ff"
vdd = 3.6
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[bench]]
name = "bias_generator_block"
command = "python3 -m kerbuf.crossings block benches/blocks/bias_generator.sp"
cell = ["bias_generator"]

[[spec]]
name = "open_loop_gain"
figure = "open_loop.gain_db"
min = 72
unit = "dB"
about = "open-loop gain into the rated load"

[[spec]]
name = "reference_supply"
figure = "supply_sweep.iref_change_pct"
max = 1
unit = "%"
about = "reference current change from 3.0 to 3.6 V"
