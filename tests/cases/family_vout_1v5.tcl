# ==============================================================================
# family_vout_1v5.tcl  Family member, 1.5 V at 500 uA into 100 pF
# ==============================================================================

dict create \
    vin_min    2.0     vin_max    3.6 \
    vout       1.5     vref       0.75 \
    iload_min  2e-6    iload_max  500e-6 \
    cload_min  0       cload_max  100e-12 \
    iq_max     20e-6   pm_min     45 \
    undershoot_max  0.150
