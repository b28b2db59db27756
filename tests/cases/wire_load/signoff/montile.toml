include = "signoff/montile.limits.toml"
name = "montile"

[[spec]]
name = "reset"
figure = "bench.reset_ps"
unit = "ps"
min = 40
max = 60

[[spec]]
name = "bad_cycles"
figure = "bench.bad_cycles"
max = 0

[[spec]]
name = "area"
figure = "bench.area_um2"
unit = "um2"
stretch = true
