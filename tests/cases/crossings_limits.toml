# Limits of the crossings tests: two corners and three rows
kind = "models"
kit  = "nokit"

[models]
no_liberty = "test case"

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.0
temp    = -10
params  = {vddh = 2.0}

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.4
temp    = 100
params  = {vddh = 2.6}

[[spec]]
name   = "margin"
figure = "alpha.margin_mv"
min    = 120
unit   = "mV"

[[spec]]
name   = "peak"
figure = "beta.peak_v"
max    = 3.3
unit   = "V"

[[spec]]
name      = "offset"
figure    = "alpha.offset_mv"
max       = 45
unit      = "mV"
samples   = 50
statistic = "3sigma"
corners   = ["slow", "fast"]
reason    = "test case"
