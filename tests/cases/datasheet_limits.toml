kind = "models"
kit = "sky130"

[[spec]]
name = "gain_error"
figure = "dc.gain_error_pct"
min = -1.0
max = 1.0
unit = "%"
about = "DC gain error"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 60
unit = "nV/rtHz"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 2
unit = "MHz"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_pct"
min = -0.5
max = 0.5
unit = "%"
