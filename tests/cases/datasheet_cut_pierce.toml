# ==============================================================================
# datasheet_cut_pierce.toml  Cut of the Pierce sign-off configuration
# ==============================================================================
# The project's rows of signoff/pierce.toml with three mismatch samples, for
# datasheet_cut_pierce_values.csv, a cut of a sign-off run.

include = "tests/cases/datasheet_cut_pierce_limits.toml"

[[cell]]
name      = "pierce"
layout    = ""
schematic = "cells/pierce.spice"

[[bench]]
name = "osc"
deck = "benches/pierce_osc.sp"

[[spec]]
name   = "starts"
figure = "osc.gain_margin"
min    = 1
unit   = "x"
about  = "negative resistance over Rm above 1, so that the oscillator starts"
at     = { vdd = [1.164, 1.236] }

[[spec]]
name    = "gain_margin_mismatch"
figure  = "osc.gain_margin"
min     = 5
unit    = "x"
about   = "gain margin over 20 fixed-seed mismatch samples at tt"
stretch = true
samples = 3
corners = ["tt"]
reason  = "mismatch is drawn at the typical corner"
at      = { vdd = [1.164, 1.236] }
