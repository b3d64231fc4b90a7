# ==============================================================================
# benches.test  Bench parameters away from the default specification
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# tt, 27 C, VIN 1.8 V, 1 uA: the divider halves VOUT, so VREF 0.55 V sets 1.1 V
test bench_vout_1v1 {dc bench at vref 0.55 and vout 1.1 within 10 mV of 1.1 V} -body {
    set vout [figure [run_deck benches/ldo_dc.sp tt 27 vdd 1.8 iload 1u vref 0.55 vout 1.1] vout_v]
    if {abs($vout - 1.1) > 0.010} { error "vout_v = $vout V" }
    list ok
} -result ok

# tt, 27 C, VIN 1.8 V, no load capacitor
test bench_step_100u {step bench to 100 uA undershoots less than to the default 200 uA} -body {
    set heavy [figure [run_deck benches/ldo_step.sp tt 27 vdd 1.8] undershoot_mv]
    set light [figure [run_deck benches/ldo_step.sp tt 27 vdd 1.8 ilight 1u iheavy 100u] undershoot_mv]
    if {$light >= $heavy} { error "undershoot $light mV at 100 uA against $heavy mV at 200 uA" }
    list ok
} -result ok

cleanupTests
