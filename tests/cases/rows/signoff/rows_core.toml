kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["core"]
layout = "build/layout/{cell}.gds"
schematic = "spice/{cell}.sp"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "core_tank"
deck = "bench/core_tank.sp"

[[spec]]
name = "f_high"
figure = "core_tank.f_high_ghz"
min = 1.95
unit = "GHz"
