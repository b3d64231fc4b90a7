# ==============================================================================
# dc.test  Power-up operating point of the dc bench
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# tt, 27 C, VIN 1.8 V, 1 uA: powered-up figures against a DC solution
test dc_against_op {dc bench within 0.2 mV and 1 % of the op figures} -body {
    set bench [run_deck benches/ldo_dc.sp tt 27 vdd 1.8 iload 1u]
    set op    [run_deck tests/cases/dc_op_tt.sp tt 27]
    set dv [expr {abs([figure $bench vout_v] - [figure $op vout_v])}]
    set di [expr {abs([figure $bench iq_ua] / [figure $op iq_ua] - 1)}]
    if {$dv > 0.0002 || $di > 0.01} {
        error "vout off by $dv V, iq off by [expr {100 * $di}] %"
    }
    list ok
} -result ok

# toy cell whose VOUT moves by a set step over the last 20 us
proc run_toy {move} {
    set handle [open benches/ldo_dc.sp]
    set bench [read $handle]
    close $handle
    set toy [join [list \
        ".subckt ldo VIN VOUT VSNS VREF EN VSS" \
        "Vo  VOUT VSS pwl(0 0 280u 1.2 300u [expr {1.2 + $move}])" \
        "Rq  VIN  VSS 1meg" \
        "Rs  VSNS VSS 1meg" \
        ".ends" \
        ".param vdd=1.8"] \n]
    set deck [makeFile [string map [list "\n.control" "\n$toy\n.control"] $bench] toy_dc.sp]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    removeFile toy_dc.sp
    list $status [regexp -line {^error: VOUT still moves} $output] [regexp -line {^vout_v = } $output]
}

# rest limit: 1 mV over the last 20 us
test dc_rest_inside {VOUT moving 0.9 mV passes} -body {
    run_toy 0.0009
} -result {0 0 1}

test dc_rest_moving {VOUT moving 1.1 mV fails} -body {
    run_toy 0.0011
} -result {1 1 0}

test dc_rest_falling {VOUT falling 1.1 mV fails} -body {
    run_toy -0.0011
} -result {1 1 0}

cleanupTests
