# ==============================================================================
# rails.test  Operating-point guard of the dc, loop and step benches
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# guard lines of a bench, from its operating-point comment to the end of its last if
proc guard_of {bench} {
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -exact $lines {* operating point}]
    set quit  [lsearch -glob $lines {*quit 1}]
    if {$first < 0 || $quit < 0} {
        error "no operating-point guard in $bench"
    }
    return [join [lrange $lines $first [expr {$quit + 1}]] \n]
}

# toy circuit with VOUT, the feedback node and the dynamic tail node held by sources
proc run_guard {vout fb {tail_move 0} {fbnode fb}} {
    set deck [makeFile [join [list \
        "Operating-point guard on a toy circuit" \
        "Vin  vin  0 1.8" \
        "Vout vout 0 $vout" \
        "Vsns vsns vout 0" \
        "Xdut vin ldo_toy" \
        ".subckt ldo_toy vin" \
        "Vfb  $fbnode 0 $fb" \
        "Vds  dtail 0 pwl(0 0.5 20u [expr {0.5 + $tail_move}])" \
        ".ends" \
        ".control" \
        [guard_of benches/ldo_loop.sp] \
        "echo \"vout_v = \$&v(vout)\"" \
        ".endc" \
        ".end"] \n] guard.sp]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    removeFile guard.sp
    list $status [regexp -line {^error: } $output] [regexp -line {^vout_v = } $output]
}

# rails: 0.1 V below VSS and 0.1 V above VIN
test guard_inside {a point inside every limit passes} -body {
    run_guard 1.2 0.6
} -result {0 0 1}

test guard_vout_high {VOUT just above VIN plus 0.1 V fails} -body {
    run_guard 1.91 0.955
} -result {1 1 0}

test guard_vout_low {VOUT just below -0.1 V fails} -body {
    run_guard -0.11 -0.055
} -result {1 1 0}

test guard_fb_high {feedback node just above VIN plus 0.1 V fails} -body {
    run_guard 1.8 1.91
} -result {1 1 0}

test guard_fb_low {feedback node just below -0.1 V fails} -body {
    run_guard 0 -0.11
} -result {1 1 0}

# divider: feedback node within 50 mV of half of VSNS
test guard_ratio_inside {feedback node 40 mV off half of VSNS passes} -body {
    run_guard 1.2 0.64
} -result {0 0 1}

test guard_ratio_high {feedback node 60 mV above half of VSNS fails} -body {
    run_guard 1.2 0.66
} -result {1 1 0}

test guard_ratio_low {feedback node 60 mV below half of VSNS fails} -body {
    run_guard 1.2 0.54
} -result {1 1 0}

# rest: 1 mV over the 20 us transient
test guard_rest_inside {a dynamic tail node moving 0.9 mV passes} -body {
    run_guard 1.2 0.6 0.0009
} -result {0 0 1}

test guard_rest_moving {a dynamic tail node moving 1.1 mV fails} -body {
    run_guard 1.2 0.6 0.0011
} -result {1 1 0}

test guard_fb_missing {a cell without the feedback node prints no figure} -body {
    run_guard 1.2 0.6 0 other
} -result {1 1 0}

# dc, loop and step benches carry the same guard
test guard_same {dc, loop and step benches carry the same guard} -body {
    set loop [guard_of benches/ldo_loop.sp]
    list [expr {$loop eq [guard_of benches/ldo_step.sp]}] [expr {$loop eq [guard_of benches/ldo_dc.sp]}]
} -result {1 1}

cleanupTests
