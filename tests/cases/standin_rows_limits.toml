# rows for the stand-in row report tests
kind = "models"

[[spec]]
name   = "function_typical"
figure = "loop.span"
min    = 0.5
max    = 0.7

[[spec]]
name   = "power"
figure = "loop.core_uw"
max    = 1.8

[[spec]]
name    = "power_stretch"
figure  = "loop.core_uw"
max     = 1.2
stretch = true

[[spec]]
name   = "noise"
figure = "noise.rms_pct"
max    = 0.11
