# Rows of the datasheet generator's tests

[[spec]]
name = "settle"
about = "Phase error after lock, transistors"
figure = "loop.phase_error_ps"
unit = "ps"
max = 30

[[spec]]
name = "swing"
about = "Least output swing, transistors"
figure = "buffer.swing_mv"
unit = "mV"
min = 100

[[spec]]
name = "pulse_low"
about = "Reset pulse, nearer its low limit"
figure = "pfd.reset_ps"
unit = "ps"
min = 40
max = 60

[[spec]]
name = "pulse_high"
about = "Reset pulse, nearer its high limit"
figure = "pfd.reset_late_ps"
unit = "ps"
min = 40
max = 60

[[spec]]
name = "top"
about = "Highest frequency of the highest band, transistors"
figure = "vco.f_high_ghz"
unit = "GHz"
min = 3.0
at = { temp = [-40, 25, 125] }

[[spec]]
name = "power"
about = "Power at 3.0 GHz, transistors"
figure = "loop.power_mw"
unit = "mW"
max = 13
corners = ["tt_0v70_25c"]

[[spec]]
name = "area"
about = "Routed logic area"
figure = "flow.area_um2"
unit = "um2"
stretch = true
corners = ["tt_0v70_25c"]
