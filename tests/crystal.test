# ==============================================================================
# crystal.test  Crystal reader, its limits and figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root rimtune crystal.tcl]

set default [dict create \
    f        32768      rm           70e3 \
    cm       3.5e-15    lm           6743.0358 \
    c0       1.3e-12    cl           7e-12 \
    vdd_min  1.164      vdd_max      1.236 \
    gain_margin  5      supply_max   500e-9 \
    startup_max  1.0]

# message of a refused crystal file, which must be one line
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

# offset of the loaded resonance from f, in ppm
proc offset {crystal} {
    dict with crystal {}
    set loaded [::rimtune::crystal::loaded_frequency $lm $cm $c0 $cl]
    format %.2f [expr {($loaded / $f - 1) * 1e6}]
}

# ------------------------------------------------------------------------------
# Default and files
# ------------------------------------------------------------------------------

test crystal_default {the default crystal reads back with the defaults filled in} -body {
    ::rimtune::crystal::read specs/crystal_7pf.tcl
} -result $default

test crystal_default_checks {the filled dict passes the checks unchanged} -body {
    ::rimtune::crystal::check $default
} -result $default

test crystal_default_offset {the default lm puts the loaded resonance on f} -body {
    offset $default
} -result 0.00

test crystal_optional_kept {a given optional key is kept} -body {
    dict get [::rimtune::crystal::check [dict replace $default gain_margin 8]] gain_margin
} -result 8

test crystal_no_file {a missing file fails naming the path} -body {
    refusal {::rimtune::crystal::read tests/cases/crystal_none.tcl}
} -result {crystal file tests/cases/crystal_none.tcl is missing or unreadable}

test crystal_no_commands {a crystal file cannot open a file} -body {
    set message [refusal {::rimtune::crystal::read [case crystal_command]}]
    list $message [file exists crystal_escape.txt]
} -cleanup {
    file delete crystal_escape.txt
} -result {{crystal file tests/cases/crystal_command.tcl fails: invalid command name "open"} 0}

test crystal_loop {a crystal file that loops is stopped} -setup {
    set seconds $::rimtune::spec::seconds
    set ::rimtune::spec::seconds 1
    set path [makeFile "while 1 {}" crystal_loop.tcl]
} -body {
    refusal {::rimtune::crystal::read $path}
} -cleanup {
    set ::rimtune::spec::seconds $seconds
    removeFile crystal_loop.tcl
} -match glob -result {crystal file * fails: time limit exceeded}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# By hand, 4 x 70e3 x (2 pi 32768)^2 x (1.3e-12 + 7e-12)^2
# = 2.8e5 x 4.2390e10 x 6.889e-23 = 8.177e-7, or 0.818 uS.
test crystal_gm_crit {gm_crit of the default crystal} -body {
    format %.3g [::rimtune::crystal::gm_crit $default]
} -result 8.18e-07

# By hand, the series lm at f is 1 / ((2 pi 32768)^2 x 3.5e-15)
# = 1 / (4.2390e10 x 3.5e-15) = 6740.19 H. Loading by 8.3 pF raises the
# frequency by 3.5e-15 / (2 x 8.3e-12) = 210.84 ppm, so lm must rise by
# (1 + 210.84e-6)^2 = 1.00042177 to 6743.036 H.
test crystal_lm_for {lm_for of the default crystal} -body {
    format %.7g [::rimtune::crystal::lm_for 32768 3.5e-15 1.3e-12 7e-12]
} -result 6743.036

test crystal_lm_for_round_trip {lm_for at another load passes the check} -body {
    set lm [::rimtune::crystal::lm_for 32768 3.5e-15 1.3e-12 12.5e-12]
    offset [::rimtune::crystal::check [dict replace $default cl 12.5e-12 lm $lm]]
} -result 0.00

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test crystal_missing_key {a missing key fails naming it} -body {
    refusal {::rimtune::crystal::read [case crystal_missing_key]}
} -result {crystal file tests/cases/crystal_missing_key.tcl: key c0 is missing}

test crystal_missing_keys {several missing keys are named together} -body {
    refusal {::rimtune::crystal::check {f 32768 rm 70e3 cm 3.5e-15 lm 6743.0358}}
} -result {keys c0, cl are missing}

test crystal_unknown_key {an unknown key fails naming it and its value} -body {
    refusal {::rimtune::crystal::read [case crystal_unknown_key]}
} -result {crystal file tests/cases/crystal_unknown_key.tcl: unknown key drive_max = 1e-6}

test crystal_bad_number {a garbled number fails naming key and value} -body {
    refusal {::rimtune::crystal::read [case crystal_bad_number]}
} -result {crystal file tests/cases/crystal_bad_number.tcl: cl = 7e-12x is no plain number}

test crystal_negative {a negative value fails naming key and value} -body {
    refusal {::rimtune::crystal::read [case crystal_negative]}
} -result {crystal file tests/cases/crystal_negative.tcl: rm = -70e3 must be above 0}

test crystal_zero {a zero value fails naming key and value} -body {
    refusal {::rimtune::crystal::read [case crystal_zero]}
} -result {crystal file tests/cases/crystal_zero.tcl: c0 = 0 must be above 0}

test crystal_twice {a key given twice fails naming it} -body {
    refusal {::rimtune::crystal::read [case crystal_twice]}
} -result {crystal file tests/cases/crystal_twice.tcl: key cl is given twice, last as cl = 9e-12}

test crystal_not_dict {a list of odd length fails} -body {
    refusal {::rimtune::crystal::read [case crystal_not_dict]}
} -match glob -result {crystal file tests/cases/crystal_not_dict.tcl: crystal is no dict*}

test crystal_vdd_reversed {a supply minimum above the maximum fails} -body {
    refusal {::rimtune::crystal::read [case crystal_vdd_reversed]}
} -result {crystal file tests/cases/crystal_vdd_reversed.tcl: vdd_min = 1.25 must be below vdd_max = 1.236}

test crystal_gain_one {a gain margin of one fails} -body {
    refusal {::rimtune::crystal::read [case crystal_gain_one]}
} -result {crystal file tests/cases/crystal_gain_one.tcl: gain_margin = 1 must be above 1}

foreach {number value} {1 0x10  2 nan  3 inf  4 {7e-12 }  5 07e-12  6 {}  7 7p} {
    test crystal_not_plain_$number "[list $value] is no plain number" -body {
        refusal {::rimtune::crystal::check [dict replace $default cl $value]}
    } -result "cl = $value is no plain number"
}

# Each row holds a key and a value just past its limit.
set edges {
    f            0
    rm           0
    cm           -1e-18
    lm           0
    c0           -1e-15
    cl           0
    vdd_min      0
    vdd_max      0
    vdd_min      1.236
    gain_margin  0.99
    supply_max   0
    startup_max  0
}

set row 0
foreach {key past} $edges {
    incr row
    test crystal_past_$row "$key = $past fails" -body {
        refusal {::rimtune::crystal::check [dict replace $default $key $past]}
    } -match glob -result "$key = $past must be *"
}

# ------------------------------------------------------------------------------
# Resonance
# ------------------------------------------------------------------------------

test crystal_ppm_inside {a loaded resonance 4.9 ppm high passes} -body {
    offset [::rimtune::crystal::read [case crystal_ppm_inside]]
} -result 4.90

test crystal_ppm_past {a loaded resonance 5.1 ppm high fails} -body {
    refusal {::rimtune::crystal::read [case crystal_ppm_past]}
} -result {crystal file tests/cases/crystal_ppm_past.tcl: lm = 6742.967029 and cm = 3.5e-15 put the resonance loaded by cl = 7e-12 at 32768.1671 Hz, +5.10 ppm from f = 32768, beyond the 5 ppm tolerance. Note that an lm taken from the series resonance at f puts the correctly loaded crystal about 211 ppm high.}

test crystal_series_lm {an lm from the series resonance at f fails} -body {
    refusal {::rimtune::crystal::read [case crystal_series_lm]}
} -result {crystal file tests/cases/crystal_series_lm.tcl: lm = 6740.193258 and cm = 3.5e-15 put the resonance loaded by cl = 7e-12 at 32774.9089 Hz, +210.84 ppm from f = 32768, beyond the 5 ppm tolerance. Note that an lm taken from the series resonance at f puts the correctly loaded crystal about 211 ppm high.}

# The low side is checked on dicts. An lm 4.9 ppm of frequency low is the
# default lm times (1 - 4.9e-6)^-2.
test crystal_ppm_low_inside {a loaded resonance 4.9 ppm low passes} -body {
    offset [::rimtune::crystal::check [dict replace $default lm 6743.101890]]
} -result -4.90

test crystal_ppm_low_past {a loaded resonance 5.1 ppm low fails} -body {
    refusal {::rimtune::crystal::check [dict replace $default lm 6743.104587]}
} -match glob -result {lm = 6743.104587 and cm = 3.5e-15 put * at 32767.8329 Hz, -5.10 ppm from f = 32768, *}

test crystal_tolerance {the tolerance is 5 ppm} -body {
    set ::rimtune::crystal::ppm_tolerance
} -result 5

cleanupTests
