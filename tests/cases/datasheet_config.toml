include = "datasheet_limits.toml"

[[cell]]
name = "tanlix_core"
layout = "build/layout/tanlix_core.gds"

[[spec]]
name = "core_transfer"
figure = "dc.r_transfer"
min = 0.99
max = 1.01
