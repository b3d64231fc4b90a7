# ==============================================================================
# datasheet_cut_ldo.toml  Cut of the LDO sign-off configuration
# ==============================================================================
# The project's rows of signoff/ldo.toml at fewer points, for
# datasheet_cut_ldo_values.csv, a cut of a sign-off run.

include = "tests/cases/datasheet_cut_ldo_limits.toml"

[[cell]]
name      = "ldo"
layout    = "build/ldo/ldo.gds"
schematic = "cells/ldo.spice"

[[bench]]
name = "dc"
deck = "benches/ldo_dc.sp"

[[bench]]
name = "step"
deck = "benches/ldo_step.sp"

[[bench]]
name = "loop"
deck = "benches/ldo_loop.sp"

[[bench]]
name       = "line"
deck       = "benches/ldo_line.sp"
as_printed = ["reg_mv_per_v"]

[[bench]]
name = "load"
deck = "benches/ldo_load.sp"

[[bench]]
name = "psrr"
deck = "benches/ldo_psrr.sp"

[[bench]]
name = "startup"
deck = "benches/ldo_startup.sp"

[[bench]]
name = "enable"
deck = "benches/ldo_enable.sp"

[[bench]]
name = "vinstep"
deck = "benches/ldo_vinstep.sp"

[[bench]]
name = "ring"
deck = "benches/ldo_ring.sp"

[[spec]]
name   = "startup_en_peak"
figure = "enable.peak_v"
max    = 1.8
unit   = "V"
about  = "highest VOUT when EN rises in 100 ns or 10 us at a settled VIN of 3.3 V"
at     = { vdd = [3.3], ten = ["10u"] }

[[spec]]
name   = "start_time_ramp"
figure = "startup.t_start_us"
max    = 240
unit   = "us"
about  = "time from the start of the VIN ramp until VOUT first enters its 3 % window"
at     = { vdd = [1.8] }

[[spec]]
name   = "start_time_en"
figure = "enable.t_start_us"
max    = 290
unit   = "us"
about  = "time from the EN edge until VOUT first enters its 3 % window, at a settled VIN of 3.3 V"
at     = { vdd = [3.3], ten = ["100n"] }

[[spec]]
name   = "ring_back"
figure = "ring.ring_ratio"
max    = 0.233
unit   = ""
about  = "swing-back of VOUT over its dip after a 10 % load step, at the points of phase_margin"
at     = { vdd = [3.3], iload = ["1u"], cload = ["50p"] }

[[spec]]
name   = "vin_step_peak"
figure = "vinstep.peak_v"
max    = 1.8
unit   = "V"
about  = "highest VOUT when VIN rises from 1.8 V to 3.3 V in regulation at 0.33 V/us and 1.5 V/us"
at     = { slew = [1.5], iload = ["1u"] }

[[spec]]
name   = "step_peak"
figure = "step.vmax"
max    = 1.8
unit   = "V"
about  = "highest VOUT when the load returns from 200 uA to 1 uA, at VIN 3.3 V and 0 pF"
at     = { vdd = [3.3], cload = ["0"] }

[[spec]]
name    = "overshoot"
figure  = "step.overshoot_mv"
max     = 600
unit    = "mV"
about   = "VOUT rise above its settled value when the load returns from 200 uA to 1 uA"
stretch = true
at      = { vdd = [1.8], cload = ["50p"] }

[[spec]]
name    = "settling_rise"
figure  = "step.settle_rise_us"
max     = 20
unit    = "us"
about   = "time to settle within 1 % of VOUT after the load rises to 200 uA"
stretch = true
at      = { vdd = [1.8], cload = ["50p"] }

[[spec]]
name    = "settling_fall"
figure  = "step.settle_fall_us"
max     = 20
unit    = "us"
about   = "time to settle within 1 % of VOUT after the load falls to 1 uA"
stretch = true
at      = { vdd = [1.8], cload = ["50p"] }
