# ==============================================================================
# table_grid.toml  Rows of the regulation table case
# ==============================================================================

include = "tests/cases/table_grid_limits.toml"

[[spec]]
name    = "overshoot"
figure  = "step.overshoot_mv"
max     = 600
stretch = true
at      = { vdd = [1.8, 3.3], cload = ["0", "50p"] }

[[spec]]
name    = "settling_rise"
figure  = "step.settle_rise_us"
max     = 20
stretch = true
at      = { vdd = [1.8, 3.3], cload = ["0", "50p"] }

[[spec]]
name    = "settling_fall"
figure  = "step.settle_fall_us"
max     = 20
stretch = true
at      = { vdd = [1.8, 3.3], cload = ["0", "50p"] }
