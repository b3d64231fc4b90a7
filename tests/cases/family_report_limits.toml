# Limits file with four corners and one row, for the configuration writer of the family
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.8   # the lowest VIN
temp    = -40

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.8
temp    = 125

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.8
temp    = 125
res     = "high"
cap     = "high"

[[spec]]
name   = "quiescent"
figure = "dc.iq_ua"
max    = 6
unit   = "uA"
at     = { vdd = [1.8, 3.3], iload = ["0"] }
