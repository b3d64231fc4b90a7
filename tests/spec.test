# ==============================================================================
# spec.test  Specification reader and its limits
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root rimtune spec.tcl]

set default [dict create \
    vin_min    1.8     vin_max    3.3 \
    vout       1.2     vref       0.6 \
    iload_min  1e-6    iload_max  200e-6 \
    cload_min  0       cload_max  50e-12 \
    iq_max     6e-6    pm_min     45 \
    undershoot_max  0.150]

# message of a refused spec file, which must be one line
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted: $message"
    }
    if {[string first \n $message] >= 0} {
        error "message of more than one line: $message"
    }
    return $message
}

proc case {name} {
    return [file join tests cases $name.tcl]
}

# ------------------------------------------------------------------------------
# Default and files
# ------------------------------------------------------------------------------

test spec_default {the default spec reads back with every key and value} -body {
    ::rimtune::spec::read specs/sensor_node.tcl
} -result $default

test spec_default_checks {the default dict passes the checks} -body {
    ::rimtune::spec::check $default
} -result $default

test spec_no_file {a missing file fails naming the path} -body {
    refusal {::rimtune::spec::read tests/cases/spec_none.tcl}
} -result {spec file tests/cases/spec_none.tcl is missing or unreadable}

test spec_not_dict {a list of odd length fails} -body {
    refusal {::rimtune::spec::read [case spec_not_dict]}
} -match glob -result {spec file tests/cases/spec_not_dict.tcl: specification is no dict*}

test spec_no_commands {a spec file cannot open a file} -body {
    set message [refusal {::rimtune::spec::read [case spec_command]}]
    list $message [file exists spec_escape.txt]
} -cleanup {
    file delete spec_escape.txt
} -result {{spec file tests/cases/spec_command.tcl fails: invalid command name "open"} 0}

test spec_loop {a spec file that loops is stopped} -setup {
    set seconds $::rimtune::spec::seconds
    set ::rimtune::spec::seconds 1
    set path [makeFile "while 1 {}" spec_loop.tcl]
} -body {
    refusal {::rimtune::spec::read $path}
} -cleanup {
    set ::rimtune::spec::seconds $seconds
    removeFile spec_loop.tcl
} -match glob -result {spec file * fails: time limit exceeded}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test spec_missing_key {a missing key fails naming it} -body {
    refusal {::rimtune::spec::read [case spec_missing_key]}
} -result {spec file tests/cases/spec_missing_key.tcl: key iq_max is missing}

test spec_unknown_key {an unknown key fails naming it and its value} -body {
    refusal {::rimtune::spec::read [case spec_unknown_key]}
} -result {spec file tests/cases/spec_unknown_key.tcl: unknown key iload_typ = 20e-6}

test spec_bad_number {an unparsable number fails naming key and value} -body {
    refusal {::rimtune::spec::read [case spec_bad_number]}
} -result {spec file tests/cases/spec_bad_number.tcl: iq_max = 6u is no plain number}

test spec_negative_current {a negative current fails naming key and value} -body {
    refusal {::rimtune::spec::read [case spec_negative_current]}
} -result {spec file tests/cases/spec_negative_current.tcl: iload_min = -1e-6 must be at least 0}

test spec_vout_at_vin {VOUT equal to the VIN minimum fails} -body {
    refusal {::rimtune::spec::read [case spec_vout_at_vin]}
} -result {spec file tests/cases/spec_vout_at_vin.tcl: vout = 1.8 must be below vin_min = 1.8}

test spec_vout_above_vin {VOUT just above the VIN minimum fails} -body {
    refusal {::rimtune::spec::read [case spec_vout_above_vin]}
} -result {spec file tests/cases/spec_vout_above_vin.tcl: vout = 1.801 must be below vin_min = 1.8}

test spec_vout_below_vin {VOUT just below the VIN minimum passes} -body {
    dict get [::rimtune::spec::read [case spec_vout_below_vin]] vout
} -result 1.799

test spec_divider_inside {a VREF 0.02 % of VOUT above its half passes} -body {
    dict get [::rimtune::spec::read [case spec_divider_inside]] vref
} -result 0.5002

test spec_divider_past {a VREF 0.06 % of VOUT above its half fails} -body {
    refusal {::rimtune::spec::read [case spec_divider_past]}
} -result {spec file tests/cases/spec_divider_past.tcl: vref = 0.5006 and vout = 1.0 ask for a divider ratio of 0.5006, but the template draws two equal halves, 0.5}

test spec_divider_below {a VREF 0.06 % of VOUT below its half fails} -body {
    refusal {::rimtune::spec::read [case spec_divider_below]}
} -result {spec file tests/cases/spec_divider_below.tcl: vref = 0.4994 and vout = 1.0 ask for a divider ratio of 0.4994, but the template draws two equal halves, 0.5}

test spec_vref_at_vout {VREF equal to VOUT fails} -body {
    refusal {::rimtune::spec::read [case spec_vref_at_vout]}
} -result {spec file tests/cases/spec_vref_at_vout.tcl: vref = 1.2 must be below vout = 1.2}

test spec_load_reversed {a minimum load above the maximum fails} -body {
    refusal {::rimtune::spec::read [case spec_load_reversed]}
} -result {spec file tests/cases/spec_load_reversed.tcl: iload_min = 300e-6 must be at most iload_max = 200e-6}

test spec_cload_reversed {a minimum load capacitance above the maximum fails} -body {
    refusal {::rimtune::spec::read [case spec_cload_reversed]}
} -result {spec file tests/cases/spec_cload_reversed.tcl: cload_min = 60e-12 must be at most cload_max = 50e-12}

test spec_twice {a key given twice fails naming it} -body {
    refusal {::rimtune::spec::check [concat $default {vout 1.3}]}
} -result {key vout is given twice, last as vout = 1.3}

foreach {number value} {1 0x10  2 nan  3 inf  4 {1.2 }  5 010  6 {}} {
    test spec_not_plain_$number "[list $value] is no plain number" -body {
        refusal {::rimtune::spec::check [dict replace $default iq_max $value]}
    } -result "iq_max = $value is no plain number"
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# Each row holds a key, a value just past its limit, a value just inside it
# and the changes to other keys that keep the rest of the dict valid. VREF
# just below VOUT is refused by the divider, so that edge has its own test.
set edges {
    iload_min       -1e-12      0          {}
    iload_max       -1e-12      0          {iload_min 0}
    cload_min       -1e-18      0          {}
    cload_max       -1e-18      0          {}
    iq_max          0           1e-12      {}
    vin_min         0           1e-3       {vout 5e-4 vref 2.5e-4}
    vin_max         1.799       1.8        {}
    vout            1.8         1.799      {vref 0.8995}
    vref            0           1e-3       {vout 2e-3}
    iload_min       200.1e-6    200e-6     {}
    cload_min       50.1e-12    50e-12     {}
    pm_min          0           1e-3       {}
    pm_min          90          89.999     {}
    undershoot_max  0           1e-3       {}
}

set row 0
foreach {key past inside changes} $edges {
    incr row
    set base [dict merge $default $changes]

    test spec_past_$row "$key = $past fails" -body {
        refusal {::rimtune::spec::check [dict replace $base $key $past]}
    } -match glob -result "$key = $past must be *"

    test spec_inside_$row "$key = $inside passes" -body {
        dict get [::rimtune::spec::check [dict replace $base $key $inside]] $key
    } -result $inside
}

test spec_vref_below_vout {VREF just below VOUT passes the limit and fails on the divider} -body {
    refusal {::rimtune::spec::check [dict replace $default vref 1.199]}
} -match glob -result {vref = 1.199 and vout = 1.2 ask for a divider ratio of 0.9992, *}

cleanupTests
