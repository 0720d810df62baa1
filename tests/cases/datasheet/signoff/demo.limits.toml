# demo.limits.toml  rows of the datasheet tool's test run

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "gain_error"
figure = "dc.err_lsb"
max    = 2
unit   = "LSB"
about  = "code against input"

[[spec]]
name   = "margin_deg"
figure = "loop.pm_deg"
min    = 60
unit   = "deg"
about  = "loop phase margin"

[[spec]]
name   = "offset_mv"
figure = "cmp.offset_mv"
min    = -3
max    = 3
unit   = "mV"
about  = "offset under mismatch"

[[spec]]
name   = "open_row"
figure = "trim.residual_na"
max    = 40
unit   = "nA"
about  = "a row whose bench is not built"
