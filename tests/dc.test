# ==============================================================================
# dc.test  Operating point of the dc bench against a power-up
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# tt, 27 C, VIN 1.8 V, 1 uA: guarded operating point against a power-up
test dc_against_powerup {dc bench within 0.2 mV and 1 % of a power-up} -body {
    set bench  [run_deck benches/ldo_dc.sp tt 27 vdd 1.8 iload 1u]
    set powered [run_deck tests/cases/dc_powerup_tt.sp tt 27]
    set dv [expr {abs([figure $bench vout_v] - [figure $powered vout_v])}]
    set di [expr {abs([figure $bench iq_ua] / [figure $powered iq_ua] - 1)}]
    if {$dv > 0.0002 || $di > 0.01} {
        error "vout off by $dv V, iq off by [expr {100 * $di}] %"
    }
    list ok
} -result ok

# Sample 9 at sf, -40 C, VIN 1.8 V and 1 uA on the trial cell with a 100 um
# pass device: the seven solves of the guard end outside the rails or move
# VOUT 0.47 V in 20 us, while the cell powers up to 1.20543 V. The eighth
# attempt solves again from the end of a settling transient.
test dc_sample_against_powerup {a sample that seven solves refused is found at its power-up point} -body {
    set cell tests/cases/guard_trial_cell.spice
    lassign [run_sample_on $cell benches/ldo_dc.sp sf -40 9 vdd 1.8 iload 1u] status bench
    if {$status} { error "dc bench failed: [string range $bench end-400 end]" }
    lassign [run_sample_on $cell tests/cases/dc_powerup_sample.sp sf -40 9 vdd 1.8 iload 1u] status powered
    if {$status} { error "power-up failed: [string range $powered end-400 end]" }
    if {[figure $powered drift_v] > 1e-5} {
        error "the power-up still moves by [figure $powered drift_v] V"
    }
    set dv [expr {abs([figure $bench vout_v] - [figure $powered vout_v])}]
    if {$dv > 0.0002} {
        error "vout off by $dv V"
    }
    list ok
} -result ok

cleanupTests
