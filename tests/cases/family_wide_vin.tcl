# ==============================================================================
# family_wide_vin.tcl  Family member, 1.0 V from 1.8 V to 3.6 V, 10 pF to 100 pF
# ==============================================================================

dict create \
    vin_min    1.8     vin_max    3.6 \
    vout       1.0     vref       0.5 \
    iload_min  1e-6    iload_max  100e-6 \
    cload_min  10e-12  cload_max  100e-12 \
    iq_max     4e-6    pm_min     50 \
    undershoot_max  0.120
