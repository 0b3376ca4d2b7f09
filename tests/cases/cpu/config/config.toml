# benches for counting runs
include = "tests/cases/cpu/config/limits.toml"

[library]
cells = ["inverter", "latch",
         "buffer"]

[[bench]]
name = "alpha"
command = "nice -n -15 tclsh benches/alpha.tcl"
cell = ["inverter",
        "latch"]
minutes = 150

[[bench]]
name = "beta"
deck = "benches/beta.sp"

[[bench]]
name = "gamma"
command = "nice -n 5 tclsh benches/gamma.tcl"
no_corners = "an event simulation, on which no corner bears"

[[bench]]
name = "delta"
deck = "benches/delta.sp"

[[bench]]
name = "epsilon"
deck = "benches/epsilon.sp"

[[bench]]
name = "unjudged"
deck = "benches/unjudged.sp"

[[spec]]
name = "gamma_failures"
figure = "gamma.failures"
max = 0
corners = ["tt"]
reason = "an event simulation, on which no corner bears"

[[spec]]
name = "delta_supplies"
figure = "delta.v"
min = 0.5
corners = ["tt", "fast"]
at = { vdd = [0.6, 0.7], temp = 25 }
reason = "two supplies at two corners"

[[spec]]
name = "epsilon_samples"
figure = "epsilon.u"
max = 1
corners = ["tt"]
samples = 3
reason = "three mismatch samples at the typical corner"
