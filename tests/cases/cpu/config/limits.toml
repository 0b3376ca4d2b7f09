# corners and rows for counting runs
kind = "models"
kit = "nokit"

[vars]
wire_scale = "1"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, wire_scale = "$wire_scale" }

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.15, cscale = 1.10, wire_scale = "$wire_scale" }

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.85, cscale = 0.90, wire_scale = "$wire_scale" }

[[spec]]
name = "alpha_every_corner"
figure = "alpha.x"
max = 3.5
about = "Every corner, # in a string is no comment"

[[spec]]
name = "alpha_slow"
figure = "alpha.y"
min = 1
corners = ["slow"]
reason = "shares the runs of alpha_every_corner"

[[spec]]
name = "beta_slow"
figure = "beta.z"
min = 1
corners = ["slow"]   # one corner
reason = "held at the slow corner alone"

[[spec]]
name = "cell_area"
figure = "inverter.area_um2"
max = 10
