# ==============================================================================
# spec_divider_below.tcl  VREF 0.06 % of VOUT below its half
# ==============================================================================

dict create \
    vin_min    1.8     vin_max    3.3 \
    vout       1.0     vref       0.4994 \
    iload_min  1e-6    iload_max  200e-6 \
    cload_min  0       cload_max  50e-12 \
    iq_max     6e-6    pm_min     45 \
    undershoot_max  0.150
