# ==============================================================================
# table_grid_limits.toml  Rows of the table case, included file
# ==============================================================================

[[corner]]
name = "tt"

[[spec]]
name   = "line_regulation"
figure = "line.reg_mv_per_v"
max    = 5
at     = { iload = ["100u"] }

[[spec]]
name   = "load_regulation"
figure = "load.reg_mv"
max    = 10
at     = { vdd = [1.8, 3.3] }

[[spec]]
name   = "undershoot"
figure = "step.undershoot_mv"
max    = 150
at     = { vdd = [1.8, 3.3], cload = ["0", "50p"] }
