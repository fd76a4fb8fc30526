include = ["signoff/demo.limits.toml"]

[library]
cells = ["bias"]
schematic = "netlists/{cell}.spice"

[[cell]]
name = "core"
layout = "core.gds"
schematic = "netlists/core.spice"

[[bench]]
name = "swing"
deck = "benches/swing.sp"

[[bench]]
name = "trim"
command = "python3 trim.py"
cell = ["core", "bias"]

[[bench]]
name = "model"
command = "python3 model.py"
cell = ["core", "bias"]
