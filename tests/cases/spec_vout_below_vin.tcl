# ==============================================================================
# spec_vout_below_vin.tcl  VOUT just below the VIN minimum
# ==============================================================================

dict create \
    vin_min    1.8     vin_max    3.3 \
    vout       1.799   vref       0.8995 \
    iload_min  1e-6    iload_max  200e-6 \
    cload_min  0       cload_max  50e-12 \
    iq_max     6e-6    pm_min     45 \
    undershoot_max  0.150
