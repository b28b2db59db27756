# Wire-load table test: corners and rows of a small configuration
kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0v70_25c"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_0v665_125c"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "delay"
figure = "bench.delay_ps"
unit = "ps"
max = 30

[[spec]]
name = "window"
figure = "bench.window_mv"
unit = "mV"
min = 150

[[spec]]
name = "gain"
figure = "bench.gain_f0_per_v"
unit = "f0/V"
min = 2.3

[[spec]]
name = "jitter"
figure = "bench.jitter_ps"
unit = "ps"
max = 5
