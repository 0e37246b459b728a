include = "signoff/cuplin.limits.toml"

[library]
cells     = ["pfd", "vco"]
schematic = "analog/{cell}.spice"

[[cell]]
name      = "vco"
extracted = "build/extracted/vco_merged.spice"

[spice]
options = "method=trap chgtol=1e-16"

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name    = "model"
command = "python3 scripts/loop.py --model"
cell    = ["pfd", "vco"]

[[bench]]
name    = "loop"
command = "python3 scripts/loop.py"
cell    = ["pfd", "vco"]

[[spec]]
name   = "pfd_min_pulse"
figure = "pfd.min_pulse_ps"
min    = 150
unit   = "ps"
