# Hand-written limits for the crossings page tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 11.0
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -7.0
unit = "dB"

[[spec]]
name = "load_drop"
figure = "dc.load_drop_v"
min = 0.0
max = 0.9
unit = "V"

[[spec]]
name = "power"
figure = "dc.power_mw"
min = 0.0
max = 16.0
unit = "mW"
corners = ["tt"]
reason = "set at typical only"

[[spec]]
name = "nf_typical"
figure = "ac.nf_max_db"
max = 3.0
unit = "dB"
stretch = true
corners = ["tt"]
reason = "set at typical only"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_min_db"
min = 11.0
unit = "dB"
samples = 10
