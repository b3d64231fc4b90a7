# ==============================================================================
# family_low_power.tcl  Family member, 1.0 V at 50 uA on 3 uA
# ==============================================================================

dict create \
    vin_min    1.8     vin_max    3.3 \
    vout       1.0     vref       0.5 \
    iload_min  0.5e-6  iload_max  50e-6 \
    cload_min  0       cload_max  20e-12 \
    iq_max     3e-6    pm_min     45 \
    undershoot_max  0.100
