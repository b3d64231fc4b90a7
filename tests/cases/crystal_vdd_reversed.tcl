# ==============================================================================
# crystal_vdd_reversed.tcl  Supply range with its minimum above the maximum
# ==============================================================================

dict create \
    f   32768       rm  70e3 \
    cm  3.5e-15     lm  6743.0358 \
    c0  1.3e-12     cl  7e-12 \
    vdd_min  1.25   vdd_max  1.236
