# Hand-written crossings configuration for the crossings page tests
include = "tests/cases/crossings_limits.toml"
name = "crossings"

[[corner]]
name = "ss_cold_lowres"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_highres"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[bench]]
name = "dc"
deck = "bench/dc.sp"

[[spec]]
name = "pair_ratio"
figure = "dc.pair_ratio"
min = 0.9
max = 1.1
