# results table test rows
[[spec]]
name = "step_min"
min = 3.125
unit = "mV"

[[spec]]
name = "threshold"
min = 4184
max = 4254
unit = "mV"

[[spec]]
name = "hysteresis"
unit = "mV"
stretch = true
