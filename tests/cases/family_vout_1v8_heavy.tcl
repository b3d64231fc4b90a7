# ==============================================================================
# family_vout_1v8_heavy.tcl  Family member, 1.8 V at 1 mA on 40 uA
# ==============================================================================

dict create \
    vin_min    2.5     vin_max    3.6 \
    vout       1.8     vref       0.9 \
    iload_min  20e-6   iload_max  1e-3 \
    cload_min  0       cload_max  30e-12 \
    iq_max     40e-6   pm_min     45 \
    undershoot_max  0.150
