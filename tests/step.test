# ==============================================================================
# step.test  Step bench undershoot against a second measurement
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# tt, 27 C, VIN 1.8 V, no load capacitor
test step_undershoot_second_sim {step bench undershoot within 10 % of the rising edge alone} -body {
    set bench  [run_deck benches/ldo_step.sp tt 27 vdd 1.8]
    set single [run_deck tests/cases/step_rise_only.sp tt 27]
    set undershoot [figure $bench undershoot_mv]
    set dip        [figure $single dip_mv]
    set ratio [expr {$undershoot / $dip}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        error "undershoot $undershoot mV against $dip mV"
    }
    set ratio
} -match glob -result *

cleanupTests
