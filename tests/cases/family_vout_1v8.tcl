# ==============================================================================
# family_vout_1v8.tcl  Family member, 1.8 V from up to 3.6 V
# ==============================================================================

dict create \
    vin_min    2.4     vin_max    3.6 \
    vout       1.8     vref       0.9 \
    iload_min  1e-6    iload_max  200e-6 \
    cload_min  0       cload_max  50e-12 \
    iq_max     6e-6    pm_min     45 \
    undershoot_max  0.150
