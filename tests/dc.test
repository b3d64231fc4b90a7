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

cleanupTests
