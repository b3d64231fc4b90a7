# ==============================================================================
# crystal_ppm_inside.tcl  Motional inductance putting the loaded resonance 4.9 ppm high
# ==============================================================================

dict create \
    f   32768       rm  70e3 \
    cm  3.5e-15     lm  6742.969727 \
    c0  1.3e-12     cl  7e-12
