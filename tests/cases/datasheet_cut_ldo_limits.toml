# ==============================================================================
# datasheet_cut_ldo_limits.toml  Cut of the LDO specification table, included file
# ==============================================================================
# Three corners and fewer points of signoff/ldo.limits.toml, so that
# datasheet_cut_ldo_values.csv, a cut of a sign-off run, fills every row.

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
vdd     = 1.8
temp    = -40

[[corner]]
name    = "ff_hot_rchigh"
process = "ff"
vdd     = 1.8
temp    = 125
res     = "high"
cap     = "high"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 45
unit   = "deg"
about  = "loop phase margin from a Tian probe between VOUT and the sense input"
at     = { vdd = [3.3], iload = ["1u", "200u"], cload = ["50p"] }

[[spec]]
name   = "quiescent"
figure = "dc.iq_ua"
max    = 6
unit   = "uA"
about  = "current drawn from VIN that does not reach the load, at no load"
at     = { vdd = [3.3], iload = ["0"] }

[[spec]]
name   = "line_regulation"
figure = "line.reg_mv_per_v"
max    = 5
unit   = "mV/V"
about  = "magnitude of the VOUT change over VIN from 1.8 V to 3.3 V, per volt, at 100 uA"
at     = { iload = ["100u"] }

[[spec]]
name   = "load_regulation"
figure = "load.reg_mv"
max    = 10
unit   = "mV"
about  = "magnitude of the VOUT change over a load of 1 uA to 200 uA"
at     = { vdd = [1.8] }

[[spec]]
name   = "undershoot"
figure = "step.undershoot_mv"
max    = 150
unit   = "mV"
about  = "VOUT drop below its settled value for a 1 uA to 200 uA load step with 100 ns edges"
at     = { vdd = [1.8], cload = ["50p"] }

[[spec]]
name   = "vout"
figure = "dc.vout_v"
min    = 1.164
max    = 1.236
unit   = "V"
about  = "VOUT within 3 % of 1.2 V"
at     = { vdd = [1.8, 3.3], iload = ["1u"] }

[[spec]]
name    = "vout_mismatch"
figure  = "dc.vout_v"
min     = 1.164
max     = 1.236
unit    = "V"
about   = "VOUT within 3 % of 1.2 V in every one of 40 mismatch samples"
samples = 3
at      = { vdd = [1.8], iload = ["1u", "200u"] }

[[spec]]
name   = "startup_peak"
figure = "startup.peak_v"
max    = 1.8
unit   = "V"
about  = "highest VOUT while VIN ramps from 0 V in 10 us with EN high, so the 1.8 V devices on VOUT stay within their rating"
at     = { vdd = [3.3] }

[[spec]]
name    = "psrr_10k"
figure  = "psrr.psrr_10k_db"
min     = 40
unit    = "dB"
about   = "rejection of a VIN ripple at 10 kHz"
stretch = true
at      = { vdd = [1.8], iload = ["200u"] }

[[spec]]
name    = "settling"
figure  = "step.settle_us"
max     = 20
unit    = "us"
about   = "time to settle within 1 % of VOUT after either edge of the load step"
stretch = true
at      = { vdd = [1.8], cload = ["50p"] }

[[spec]]
name    = "area"
figure  = "ldo.area_um2"
max     = 15000
unit    = "um2"
about   = "layout area of the whole block (0.015 mm2)"
stretch = true
