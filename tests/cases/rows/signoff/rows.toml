include = "signoff/rows.limits.toml"

[library]
cells = ["core", "stage"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "amp"
command = "python3 bench/amp.py"
cell = ["core", "stage"]

[[bench]]
name = "logic"
command = "python3 bench/logic.py"
no_corners = "the reset test simulates RTL"

[[spec]]
name = "current"
figure = "amp.rest_current_ma"
max = 1.0
unit = "mA"
corners = ["slow_hot"]
at = {vdr = 0.9}
