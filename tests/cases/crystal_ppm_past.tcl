# ==============================================================================
# crystal_ppm_past.tcl  Motional inductance putting the loaded resonance 5.1 ppm high
# ==============================================================================

dict create \
    f   32768       rm  70e3 \
    cm  3.5e-15     lm  6742.967029 \
    c0  1.3e-12     cl  7e-12
