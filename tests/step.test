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

# tt, 27 C, VIN 1.8 V, no load capacitor: free steps against the 5 ns cap
test step_against_5ns {undershoot within 1 mV of the same deck at a 5 ns step} -body {
    set handle [open benches/ldo_step.sp]
    set text [read $handle]
    close $handle
    set capped [regsub {option reltol=1e-4 trtol=1\ntran 5n 110u 0 1u\n} $text "tran 5n 110u\n"]
    if {$capped eq $text} { error "no tran line to cap in the step bench" }
    set deck [makeFile $capped step_5ns.sp]
    set free [figure [run_deck benches/ldo_step.sp tt 27 vdd 1.8] undershoot_mv]
    set fine [figure [run_deck $deck tt 27 vdd 1.8] undershoot_mv]
    removeFile step_5ns.sp
    set difference [expr {abs($free - $fine)}]
    if {$difference > 1.0} { error "undershoot $free mV against $fine mV at 5 ns" }
    format %.3f $difference
} -match glob -result *

cleanupTests
