kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "power"
figure = "amp.pout_dbm"
min = 13
unit = "dBm"
at = {fc = [1.85e9, 1.91e9], pin_dbm = -6}

[[spec]]
name = "efficiency_stretch"
figure = "amp.pae_pct"
min = 32
unit = "%"
stretch = true
at = {fc = 1.85e9}

[[spec]]
name = "stress"
figure = "amp.vds_peak_v"
max = 3.3
unit = "V"
corners = ["slow_hot"]

[[spec]]
name = "agreement"
figure = "model.pout_error_db"
max = 1.0
unit = "dB"

[[spec]]
name = "reset"
figure = "logic.reset_unknowns"
max = 0
corners = ["typical"]

[[spec]]
name = "window"
figure = "amp.amplitude_v"
min = 0.3
max = 0.9
unit = "V"

[[spec]]
name = "spread"
figure = "amp.f_low_ghz"
max = 1.81
unit = "GHz"
corners = ["typical"]
samples = 2
