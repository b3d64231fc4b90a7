# ==============================================================================
# cc_trend.test  Cell copies, settling, trend and check of the Cc study
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
lappend auto_path $root
package require rimtune

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# wave of a command over time from 0 to end in steps, as read_wave gives it
proc wave_of {end step body} {
    set wave {}
    set count [expr {int(round($end / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend wave [list $t [apply [list t $body] $t]]
    }
    return $wave
}

# ------------------------------------------------------------------------------
# Cell copies
# ------------------------------------------------------------------------------

test copy_units {each Cc unit is one instance of the 1 pF MiM, with no m=} -body {
    set text [::rimtune::cc_trend::copy_cell [read_text cells/ldo.spice] 10]
    set units [regexp -all -line {^XCC\d+ rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2$} $text]
    list $units [regexp -all -line {^XCC} $text] [regexp -nocase {\sm=} $text] \
        [regexp -all -line {^XRC gate rcc VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1.33$} $text] \
        [regexp -all -line {^XCO\d+ } $text]
} -result {10 10 0 1 6}

test copy_hundred {a hundred units at the place of the first} -body {
    set text [::rimtune::cc_trend::copy_cell [read_text cells/ldo.spice] 100]
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^XCC1 }]
    list [regexp -all -line {^XCC\d+ } $text] [string match XRC* [lindex $lines [expr {$first - 1}]]] \
        [string match XCC100* [lindex $lines [expr {$first + 99}]]]
} -result {100 1 1}

test copy_no_rc {a cell without XRC is refused} -body {
    ::rimtune::cc_trend::copy_cell [regsub -all -line {^XRC .*$} [read_text cells/ldo.spice] ""] 10
} -returnCodes error -result {cc_trend: the cell holds 0 XRC lines and 4 XCC units, not one and some}

test copy_no_cc {a cell without Cc units is refused} -body {
    ::rimtune::cc_trend::copy_cell [regsub -all -line {^XCC.*$} [read_text cells/ldo.spice] ""] 10
} -returnCodes error -result {cc_trend: the cell holds 1 XRC lines and 0 XCC units, not one and some}

test copy_garbled_count {a Cc that is no count of units is refused} -body {
    ::rimtune::cc_trend::copy_cell [read_text cells/ldo.spice] 0.5
} -returnCodes error -result {cc_trend: Cc is a count of 1 pF units, not '0.5'}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

test results_read {statuses and values of the runs} -body {
    set results [::rimtune::cc_trend::read_results tests/cases/cc_trend_results.txt]
    list [dict get $results 1p/loop_200u_1.8 status] [dict get $results 1p/loop_200u_1.8 values] \
        [dict get $results 1p/loadstep_1.8 status] [dict get $results 10p/vinstep_200u status]
} -result {ok {v(vout) 1.2011279205e+00} {failed, see 1p/loadstep_1.8/deck.log} ok}

test results_garbled {a line without its value is refused} -body {
    ::rimtune::cc_trend::read_results tests/cases/cc_trend_garbled.txt
} -returnCodes error -result {cc_trend: tests/cases/cc_trend_garbled.txt line 3 cannot be read: '1p/loop_200u_1.8 value v(vout)'}

test results_value_first {a value before its run's status is refused} -body {
    ::rimtune::cc_trend::read_results tests/cases/cc_trend_value_first.txt
} -returnCodes error -result {cc_trend: tests/cases/cc_trend_value_first.txt line 2 gives a value before its run's status}

test results_missing {a missing results file is refused} -body {
    ::rimtune::cc_trend::read_results tests/cases/nofile.txt
} -returnCodes error -result {prediction: tests/cases/nofile.txt is missing}

test results_empty {a results file without a run is refused} -body {
    ::rimtune::cc_trend::read_results [makeFile "# tt 1 10 100 pF\n" cc_empty.txt]
} -returnCodes error -match glob -result {cc_trend: *cc_empty.txt holds no run}

test wave_garbled {a garbled number in a wave is refused} -body {
    ::rimtune::cc_trend::read_wave [makeFile "0 1.2\n1e-6 1.2x\n" cc_wave_garbled.txt]
} -returnCodes error -match glob -result {cc_trend: *cc_wave_garbled.txt line 2 holds '1.2x', which is no number}

test wave_columns {a wave of three columns is refused} -body {
    ::rimtune::cc_trend::read_wave [makeFile "0 1.2 0\n1e-6 1.2 0\n" cc_wave_columns.txt]
} -returnCodes error -match glob -result {cc_trend: *cc_wave_columns.txt line 1 holds 3 columns, not time and value}

test wave_backwards {a wave that goes back in time is refused} -body {
    ::rimtune::cc_trend::read_wave [makeFile "0 1.2\n2e-6 1.2\n1e-6 1.2\n" cc_wave_back.txt]
} -returnCodes error -match glob -result {cc_trend: *cc_wave_back.txt line 3 goes back in time}

test wave_empty {an empty wave is refused} -body {
    ::rimtune::cc_trend::read_wave [makeFile "" cc_wave_empty.txt]
} -returnCodes error -match glob -result {cc_trend: *cc_wave_empty.txt holds 0 points}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# VOUT 1.2 V less 100 mV exp(-(t - 20 us)/10 us) after the edge: it enters
# the 12 mV band at 10 us ln(100/12) = 21.203 us
test settle_exponential {settling of an exponential against the hand calculation} -body {
    set wave [wave_of 300e-6 0.05e-6 {expr {$t < 19.99e-6 ? 1.2 : 1.2 - 0.1 * exp(-($t - 20e-6) / 10e-6)}}]
    set result [::rimtune::cc_trend::settling $wave 20e-6]
    list [format %.3f [expr {[dict get $result settle] * 1e6}]] [format %.0f [expr {[dict get $result peak] * 1e3}]] \
        [dict get $result settled] [dict get $result regulating]
} -result {21.203 100 1 1}

# a pulse of 12.1 mV from 30 us to 40 us leaves the band, one of 11.9 mV does not
foreach {name height result} {settle_past 12.1e-3 20.0 settle_inside 11.9e-3 0.0} {
    test $name "a pulse of [expr {$height * 1e3}] mV against the 12 mV band" -body {
        set wave [wave_of 200e-6 0.1e-6 [list expr "\$t > 30e-6 && \$t < 40e-6 ? 1.2 + $height : 1.2"]]
        set result [::rimtune::cc_trend::settling $wave 20e-6]
        format %.1f [expr {[dict get $result settle] * 1e6}]
    } -result $result
}

test settle_ringing {a ring that lasts into the last tenth of the run gives a bound} -body {
    set wave [wave_of 200e-6 0.05e-6 {expr {1.2 + 0.02 * sin(2 * acos(-1) * $t / 2e-6)}}]
    dict get [::rimtune::cc_trend::settling $wave 20e-6] settled
} -result 0

# the window ends at 1.236 V, 3 % above 1.2 V
foreach {name level result} {regulating_past 1.2365 0 regulating_inside 1.2355 1} {
    test $name "a final level of $level V against the 3 % window" -body {
        set wave [wave_of 100e-6 0.5e-6 [list expr $level]]
        dict get [::rimtune::cc_trend::settling $wave 20e-6] regulating
    } -result $result
}

test settle_late_start {a wave that starts after the edge is refused} -body {
    ::rimtune::cc_trend::settling {{25e-6 1.2} {100e-6 1.2}} 20e-6
} -returnCodes error -result {cc_trend: the wave starts after the edge at 20e-6 s}

test settle_short {a wave that ends at the edge is refused} -body {
    ::rimtune::cc_trend::settling {{0 1.2} {21e-6 1.2}} 20e-6
} -returnCodes error -result {cc_trend: the wave ends at 21e-6 s, too soon after the edge at 20e-6 s}

# ------------------------------------------------------------------------------
# Trend
# ------------------------------------------------------------------------------

test trend_rising {a rising series holds} -body {
    ::rimtune::cc_trend::trend {{1 ok 60} {10 ok 80} {100 ok 85}}
} -result {}

test trend_equal {an equal step holds} -body {
    ::rimtune::cc_trend::trend {{1 ok 60} {10 ok 60} {100 ok 85}}
} -result {}

test trend_falls_last {a fall in the last step just past equal} -body {
    ::rimtune::cc_trend::trend {{1 ok 60} {10 ok 80} {100 ok 79.99}}
} -result {{10 100 {falls from 80 at 10 pF to 79.99 at 100 pF}}}

test trend_falls_first {a fall in the first step} -body {
    ::rimtune::cc_trend::trend {{1 ok 80} {10 ok 60} {100 ok 85}}
} -result {{1 10 {falls from 80 at 1 pF to 60 at 10 pF}}}

test trend_bound_after {a bound after a settled value holds} -body {
    ::rimtune::cc_trend::trend {{1 ok 5} {10 ok 50} {100 bound 380}}
} -result {}

test trend_bound_before {a settled value after a bound falls} -body {
    ::rimtune::cc_trend::trend {{1 bound 180} {10 ok 50} {100 ok 90}}
} -result {{1 10 {falls from beyond 180 at 1 pF to 50 at 10 pF}}}

test trend_bounds {two bounds in a row leave the step undecided} -body {
    ::rimtune::cc_trend::trend {{1 ok 1} {10 bound 180} {100 bound 380}}
} -result {{10 100 {undecided: neither 10 pF nor 100 pF settles}}}

test trend_missing {a missing point fails} -body {
    ::rimtune::cc_trend::trend {{1 ok 60} {10 missing {the run failed}} {100 ok 85}}
} -result {{1 10 {no figure at 10 pF: the run failed}}}

test trend_garbled {a value that is no number is refused} -body {
    ::rimtune::cc_trend::trend {{1 ok 60} {10 ok 8x0}}
} -returnCodes error -result {cc_trend: '8x0' at 10 pF is no number}

test trend_order {a series that does not rise in Cc is refused} -body {
    ::rimtune::cc_trend::trend {{10 ok 60} {1 ok 80}}
} -returnCodes error -result {cc_trend: the series does not rise in Cc at 1 pF}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# figures of one corner at one point, margins and model margins by Cc
proc figures_of {margins models {settles {1 1e-6 10 1e-5 100 1e-4}}} {
    set found {}
    foreach cc {1 10 100} pm $margins model $models {
        dict set found ${cc}p/loop_200u_1.8 [dict create pm $pm ugf 1e5 model_pm $model model_ugf 1e5 \
            zero 1e9 rc 500 cc 1e-12 gp 1e-3]
        dict set found ${cc}p/loadstep_1.8 [dict create settle [dict get $settles $cc] peak 0.1 final 1.2 settled 1 regulating 1]
        dict set found ${cc}p/vinstep_200u [dict create settle [dict get $settles $cc] peak 0.1 final 1.2 settled 1 regulating 1]
    }
    return [dict create tt $found]
}

test judge_clean {a rising margin inside its targets gives no miss} -body {
    lassign [::rimtune::cc_trend::judge [figures_of {60 80 85} {60 80 85}] $::rimtune::cc_trend::reduced] rows misses judged
    list [llength $rows] $misses [llength $judged]
} -result {6 {} 9}

test judge_margin_past {a model margin 10.01 deg off is a miss, 9.99 deg is not} -body {
    lassign [::rimtune::cc_trend::judge [figures_of {60 80 85} {70.01 89.99 85}] $::rimtune::cc_trend::reduced] rows misses
    dict keys $misses
} -result {rimtune:cc_trend:tt/200u_1.8V/1p/pm}

test judge_margin_falls {a falling margin is a miss with the model's reason} -body {
    lassign [::rimtune::cc_trend::judge [figures_of {60 85 80} {60 85 80}] $::rimtune::cc_trend::reduced] rows misses
    dict get $misses rimtune:cc_trend:tt/200u_1.8V/pm_trend
} -result {margin falls from 85.00 at 10 pF to 80.00 at 100 pF; the model gives 85.00 deg with the zero at 1e+06 kHz in the right half-plane and the crossover at 100 kHz at 10 pF, and 80.00 deg with the zero at 1e+06 kHz in the right half-plane and the crossover at 100 kHz at 100 pF}

test judge_settle_shrinks {a settling time that shrinks is a miss at both steps} -body {
    lassign [::rimtune::cc_trend::judge [figures_of {60 80 85} {60 80 85} {1 1e-5 10 2e-6 100 1e-4}] \
        $::rimtune::cc_trend::reduced] rows misses
    lsort [dict keys $misses]
} -result {rimtune:cc_trend:tt/loadstep_1.8/settle_trend rimtune:cc_trend:tt/vinstep_200u/settle_trend}

test judge_not_regulating {a step that ends outside the window gives no figure} -body {
    set figures [figures_of {60 80 85} {60 80 85}]
    dict set figures tt 10p/loadstep_1.8 final 1.1
    dict set figures tt 10p/loadstep_1.8 regulating 0
    lassign [::rimtune::cc_trend::judge $figures $::rimtune::cc_trend::reduced] rows misses
    dict get $misses rimtune:cc_trend:tt/loadstep_1.8/settle_trend
} -match glob -result {settling time (us) no figure at 10 pF: VOUT ends at 1.1000 V, outside the 3 % window*}

test judge_missing_point {a loop run without a figure misses its margin, crossover and trend} -body {
    set figures [figures_of {60 80 85} {60 80 85}]
    dict set figures tt 10p/loop_200u_1.8 [dict create failure "the run failed, see 10p/loop_200u_1.8/deck.log"]
    lassign [::rimtune::cc_trend::judge $figures $::rimtune::cc_trend::reduced] rows misses
    lsort [dict keys $misses]
} -result {rimtune:cc_trend:tt/200u_1.8V/10p/pm rimtune:cc_trend:tt/200u_1.8V/10p/ugf rimtune:cc_trend:tt/200u_1.8V/pm_trend}

test judge_missing_corner {a corner without figures is refused} -body {
    ::rimtune::cc_trend::judge {} $::rimtune::cc_trend::reduced
} -returnCodes error -result {cc_trend: no figures of tt}

# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

test compare_unlisted {a miss that is not listed is an error} -body {
    ::rimtune::cc_trend::compare {k1 k2} {k1 {falls}} {} 0
} -result {{unlisted miss: k1                                               falls}}

test compare_met {a listed row that is met is an error} -body {
    ::rimtune::cc_trend::compare {k1 k2} {} {k2 {falls}} 0
} -result {{listed but met: k2}}

test compare_reduced {a listed row outside the reduced set is left alone} -body {
    ::rimtune::cc_trend::compare {k1} {} {k3 {falls}} 0
} -result {}

test compare_whole {a listed row that the whole study did not judge is an error} -body {
    ::rimtune::cc_trend::compare {k1} {} {k3 {falls}} 1
} -result {{listed but not judged: k3}}

# ------------------------------------------------------------------------------
# Second simulations
# ------------------------------------------------------------------------------

# The study's bench on its 10 pF copy at tt, 27 C, VIN 1.8 V and 200 uA,
# run as signoff runs a command bench, against the loop bench and the step
# bench on the same copy.
proc study_run {} {
    global root env study_folder
    if {[info exists study_folder]} {
        return $study_folder
    }
    set folder [makeDirectory cc_study]
    write_text [file join $folder header.spice] \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $root cells ldo.spice]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_CORNER) tt
    set status [catch {exec tclsh benches/ldo_cc_trend.tcl -ccs 10 -vins 1.8 -loads 200u 2>@1} output]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        unset env($name)
    }
    array set env $saved
    if {$status} {
        error "the study's bench failed: $output"
    }
    set study_folder $folder
    return $folder
}

test second_margin {the study's margin against the loop bench on the same copy} -body {
    set folder [study_run]
    set figures [::rimtune::cc_trend::loop_figures [file join $folder 10p loop_200u_1.8] \
        [file join $folder cell_10p.spice] [dict get [::rimtune::cc_trend::read_results \
        [file join $folder cc_trend.txt]] 10p/loop_200u_1.8 values]]
    set bench [figure [lindex [run_deck_on [file join $folder cell_10p.spice] benches/ldo_loop.sp tt 27 \
        vdd 1.8 iload 200u cload 0] 1] pm_deg]
    set difference [expr {abs([dict get $figures pm] - $bench)}]
    expr {$difference < 0.2 ? "within 0.2 deg" : "study [dict get $figures pm] deg, loop bench $bench deg"}
} -result {within 0.2 deg}

test second_settling {the study's load-step settling against the step bench on the same copy} -body {
    set folder [study_run]
    set study [::rimtune::cc_trend::settling [::rimtune::cc_trend::read_wave \
        [file join $folder 10p loadstep_1.8 vout.txt]] $::rimtune::cc_trend::edge]
    set bench [figure [lindex [run_deck_on [file join $folder cell_10p.spice] benches/ldo_step.sp tt 27 \
        vdd 1.8 cload 0] 1] settle_rise_us]
    set study_us [expr {[dict get $study settle] * 1e6}]
    set ratio [expr {$study_us / $bench}]
    expr {abs($ratio - 1) < 0.1 ? "within 10 %" : "study $study_us us, step bench $bench us"}
} -result {within 10 %}

cleanupTests
