kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name   = "band_high"
figure = "vco.cover_hi_mhz"
min    = 1000
unit   = "MHz"

[[spec]]
name   = "bandwidth"
figure = "model.bandwidth_mhz"
min    = 1.5
max    = 3.0
unit   = "MHz"

[[spec]]
name   = "static_phase"
figure = "loop.static_phase_ps"
max    = 150
unit   = "ps"
