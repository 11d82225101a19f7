kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { vin = 3.0 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
params = { vin = 3.0 }

[[spec]]
name = "gap"
figure = "phases.dead_ns"
min = 1

[[spec]]
name = "gap_hot"
figure = "phases.dead_ns"
min = 3.9
corners = ["ff_hot"]

[[spec]]
name = "gap_max"
figure = "phases.dead_max_ns"
max = 15

[[spec]]
name = "ratio"
figure = "steady.ratio"
min = 0.48
max = 0.5
at = { vin = [2.5, 3.0] }

[[spec]]
name = "ripple"
figure = "steady.ripple_mv"
max = 90
at = { vin = [2.5, 3.0], iload = 0.1 }

[[spec]]
name = "ripple_duty"
figure = "steady.ripple_mv"
max = 80
at = { vin = 3.0, iload = 0.1, duty = [0.49, 0.51] }
