# benches for counting runs
include = "tests/cases/cpu/config/limits.toml"

[library]
cells = ["inverter", "latch",
         "buffer"]

[[bench]]
name = "alpha"
command = "nice -n -15 tclsh benches/alpha.tcl"
cell = ["inverter",
        "latch"
minutes = 150

