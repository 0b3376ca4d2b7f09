# datasheet test configuration
include = "tests/cases/datasheet/limits.toml"
name = "sear"

[[bench]]
name = "dco"
command = "true"
