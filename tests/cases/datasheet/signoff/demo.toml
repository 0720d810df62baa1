# demo.toml  configuration of the datasheet tool's test run
include = "signoff/demo.limits.toml"

[library]
cells = ["fscv_dac", "fscv_int"]

[[spec]]
name   = "own_floor"
figure = "dc.floor_v"
min    = 0.1
unit   = "V"
about  = "an own row that misses"
