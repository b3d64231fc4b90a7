# ==============================================================================
# spec_bad_number.tcl  Quiescent limit written with a SPICE suffix
# ==============================================================================

dict create \
    vin_min    1.8     vin_max    3.3 \
    vout       1.2     vref       0.6 \
    iload_min  1e-6    iload_max  200e-6 \
    cload_min  0       cload_max  50e-12 \
    iq_max     6u      pm_min     45 \
    undershoot_max  0.150
