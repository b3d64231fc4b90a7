# ==============================================================================
# datasheet_cut_pierce_limits.toml  Cut of the Pierce specification table, included file
# ==============================================================================
# Two corners of signoff/pierce.limits.toml, so that
# datasheet_cut_pierce_values.csv, a cut of a sign-off run, fills every row.

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ff_hot_rchigh"
process = "ff"
vdd     = 1.2
temp    = 125
res     = "high"
cap     = "high"

[[spec]]
name    = "gain_margin"
figure  = "osc.gain_margin"
min     = 5
unit    = "x"
about   = "negative resistance seen by the motional branch over the crystal's series resistance"
stretch = true
at      = { vdd = [1.164, 1.236] }

[[spec]]
name    = "startup"
figure  = "osc.startup_ms"
max     = 1000
unit    = "ms"
about   = "time from enable until the amplitude reaches 90 % of its final value"
stretch = true
at      = { vdd = [1.164, 1.236] }

[[spec]]
name    = "supply"
figure  = "osc.supply_na"
max     = 500
unit    = "nA"
about   = "amplifier and bias current drawn from VOUT while oscillating"
stretch = true
at      = { vdd = [1.164, 1.236] }
