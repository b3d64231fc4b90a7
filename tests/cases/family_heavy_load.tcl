# ==============================================================================
# family_heavy_load.tcl  Family member, 1.2 V at 1 mA on 60 uA
# ==============================================================================

dict create \
    vin_min    1.8     vin_max    3.3 \
    vout       1.2     vref       0.6 \
    iload_min  10e-6   iload_max  1e-3 \
    cload_min  0       cload_max  100e-12 \
    iq_max     60e-6   pm_min     45 \
    undershoot_max  0.150
