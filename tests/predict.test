# ==============================================================================
# predict.test  Model, curve readers and check of the prediction report
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
lappend auto_path $root
package require rimtune

set pi [expr {acos(-1)}]

# Curve of a product form T0 (1 + s u) / ((1 + s/w1)(1 + s/w2)) at 20
# points a decade, with p1, p2 and the zero in Hz, the zero negative in the
# left half-plane.
proc sections_of {gain p1 p2 zero} {
    global pi
    return [list [list gain gain $gain] [list pole p1 [expr {2 * $pi * $p1}]] [list pole p2 [expr {2 * $pi * $p2}]] \
        [list zero z [expr {-1 / (2 * $pi * $zero)}]]]
}

proc synthetic {gain p1 p2 zero {low 1} {high 1e9}} {
    global pi
    set sections [sections_of $gain $p1 $p2 $zero]
    set curve {}
    for {set i 0} {$low * 10 ** ($i / 20.0) <= $high * 1.0001} {incr i} {
        set f [expr {$low * 10 ** ($i / 20.0)}]
        lappend curve [list $f {*}[::rimtune::model::product $sections [expr {2 * $pi * $f}]]]
    }
    return $curve
}

proc near {value reference tolerance} {
    if {abs($value / $reference - 1) > $tolerance} {
        error "[format %.6g $value] against [format %.6g $reference]"
    }
    return ok
}

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

test predict_pm_inside {9.99 deg apart is inside} -body {
    lindex [::rimtune::predict::compare pm 69.99 60.0] 0
} -result 1

test predict_pm_above {model 10.01 deg above ngspice is a miss} -body {
    lindex [::rimtune::predict::compare pm 70.01 60.0] 0
} -result 0

test predict_pm_below {model 10.01 deg below ngspice is a miss} -body {
    lindex [::rimtune::predict::compare pm 49.99 60.0] 0
} -result 0

test predict_ugf_inside {1.499x is inside} -body {
    list [lindex [::rimtune::predict::compare ugf 149.9e3 100e3] 0] [lindex [::rimtune::predict::compare ugf 100e3 149.9e3] 0]
} -result {1 1}

test predict_ugf_above {model 1.501x above ngspice is a miss} -body {
    lindex [::rimtune::predict::compare ugf 150.1e3 100e3] 0
} -result 0

test predict_ugf_below {model 1.501x below ngspice is a miss} -body {
    lindex [::rimtune::predict::compare ugf 100e3 150.1e3] 0
} -result 0

test predict_pole_both {a pole 2.01x above or below is a miss, 1.99x is not} -body {
    lmap pair {{201 100} {100 201} {199 100} {100 199}} {
        lindex [::rimtune::predict::compare gain_stage {*}$pair] 0
    }
} -result {0 0 1 1}

test predict_zero_half_plane {a zero of the same size in the other half-plane is a miss} -body {
    list [lindex [::rimtune::predict::compare zero -300e3 -310e3] 0] [lindex [::rimtune::predict::compare zero -300e3 310e3] 0]
} -result {1 0}

test predict_garbled_value {a figure that is no number fails} -body {
    ::rimtune::predict::compare pm nan 60
} -returnCodes error -match glob -result {*no number*}

# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

set rows {
    {schematic tt 1u_0_1.8 pm 70.0 60.5 1 9.5}
    {schematic tt 1u_0_1.8 zero -900e3 -300e3 0 3.0}
}

test predict_unlisted_miss {a miss that is not listed fails} -body {
    ::rimtune::predict::judge $rows {} {}
} -match glob -result {{unlisted miss: rimtune:predict:tt/1u_0p_1.8V/schematic/zero: zero 900.00 kHz left predicted, 300.00 kHz left simulated, 3.000x}}

test predict_listed_miss {a listed miss passes} -body {
    ::rimtune::predict::judge $rows {} {rimtune:predict:tt/1u_0p_1.8V/schematic/zero x}
} -result {}

test predict_listed_inside {a point inside its target that is listed as a miss fails} -body {
    ::rimtune::predict::judge $rows {} {rimtune:predict:tt/1u_0p_1.8V/schematic/zero x rimtune:predict:tt/1u_0p_1.8V/schematic/pm x}
} -match glob -result {{listed but inside its target: rimtune:predict:tt/1u_0p_1.8V/schematic/pm *}}

test predict_listed_unjudged {a listed point that was not judged fails} -body {
    ::rimtune::predict::judge $rows {} {rimtune:predict:tt/1u_0p_1.8V/schematic/zero x rimtune:predict:ss_hot/1u_0p_1.8V/schematic/pm x}
} -result {{listed but not judged: rimtune:predict:ss_hot/1u_0p_1.8V/schematic/pm}}

test predict_pending_rows {only rows of the prefix are read, and one without a reason fails} -body {
    set good [makeFile "# pending\nrimtune:datasheet  not built\nrimtune:predict:tt/1u_0p_1.8V/schematic/zero   zero 3.0x\n" pending_good]
    set bad [makeFile "rimtune:predict:tt/1u_0p_1.8V/schematic/zero\n" pending_bad]
    list [::rimtune::predict::listed $good] [catch {::rimtune::predict::listed $bad} message] $message
} -cleanup {
    removeFile pending_good
    removeFile pending_bad
} -match glob -result {{rimtune:predict:tt/1u_0p_1.8V/schematic/zero {zero 3.0x}} 1 {pending: the row 'rimtune:predict:tt/1u_0p_1.8V/schematic/zero' of */pending_bad gives no reason}}

test predict_missing_point {a point that could not be judged fails} -body {
    ::rimtune::predict::judge {} {{extracted tt 1u_0p_1.8V: no result}} {}
} -result {{missing: extracted tt 1u_0p_1.8V: no result}}

test predict_missing_runs {an empty run folder leaves every corner of both views unjudged} -body {
    set folder [makeDirectory predict_empty]
    lassign [::rimtune::predict::evaluate $folder cells/ldo.spice] rows failures
    list [llength $rows] [llength $failures]
} -cleanup {
    removeDirectory predict_empty
} -result {0 18}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

test predict_results_read {a run file is read by point and deck} -body {
    set path [makeFile "# schematic tt\n1u_0_1.8/loop ok\n1u_0_1.8/loop value v(vout) 1.2\n1u_0_1.8/stage failed 1u_0_1.8/stage.log" run.txt]
    set result [::rimtune::predict::read_results $path]
    list [dict get $result 1u_0_1.8 loop values v(vout)] [dict get $result 1u_0_1.8 stage status]
} -cleanup {
    removeFile run.txt
} -result {1.2 {failed, see 1u_0_1.8/stage.log}}

test predict_results_garbled {an unparsed line of a run file fails} -body {
    set path [makeFile "1u_0_1.8/loop ok\n1u_0_1.8/loop v(vout)=1.2" run.txt]
    ::rimtune::predict::read_results $path
} -cleanup {
    removeFile run.txt
} -returnCodes error -match glob -result {*line 2 cannot be read*}

test predict_results_missing {a missing run file fails} -body {
    ::rimtune::predict::read_results [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*none.txt is missing}

test predict_curve_garbled {a curve value that is no number fails} -body {
    set path [makeFile "1 2 3\n10 nan 3" curve.txt]
    ::rimtune::predict::read_curve $path
} -cleanup {
    removeFile curve.txt
} -returnCodes error -match glob -result {*line 2 holds 'nan'*}

test predict_curve_columns {a curve line with a missing column fails} -body {
    set path [makeFile "1 2 3\n10 2" curve.txt]
    ::rimtune::predict::read_curve $path
} -cleanup {
    removeFile curve.txt
} -returnCodes error -match glob -result {*line 2 holds 2 columns*}

test predict_value_garbled {an operating-point value that is no number fails} -body {
    ::rimtune::predict::number {v(vout) 1.2,0.1} v(vout) here
} -returnCodes error -match glob -result {*no number}

# ------------------------------------------------------------------------------
# Curve figures against hand calculations
# ------------------------------------------------------------------------------

# one pole at 10 kHz
test predict_corner {the -3 dB frequency of one pole} -body {
    near [::rimtune::predict::corner_frequency [synthetic 10 10e3 1e12 -1e15] test] 10e3 0.005
} -result ok

test predict_corner_never {a response that never falls 3 dB fails} -body {
    ::rimtune::predict::corner_frequency [synthetic 10 1e12 1e13 -1e15 1 1e6] test
} -returnCodes error -match glob -result {*never falls 3 dB*}

# T0 = 1000, p1 = 100 Hz, p2 = 300 kHz: crossover where |T| = 1, margin
# 90 deg less the angle of f/p2 there
test predict_crossover {crossover and margin of a two-pole loop} -body {
    set curve [synthetic 1000 100 300e3 -1e15]
    lassign [::rimtune::predict::crossover $curve test] pm ugf
    # |T| = 1000 / sqrt((1 + (f/100)^2)(1 + (f/300k)^2)) = 1
    set f 100e3
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {1000 * 100 / sqrt(1 + ($f / 300e3) ** 2)}]
    }
    set hand [expr {180 - atan($f / 100) * 180 / $pi - atan($f / 300e3) * 180 / $pi}]
    list [near $ugf $f 0.01] [expr {abs($pm - $hand) < 0.3}]
} -result {ok 1}

# started 1.5x off, the fit must find the curve's own singularities
test predict_fit {the fit finds the poles and a left half-plane zero of a synthetic loop} -body {
    set curve [::rimtune::predict::band [synthetic 3000 50 400e3 -250e3]]
    lassign [::rimtune::predict::fit $curve [sections_of 2000 75 600e3 -170e3] {gain p1 p2 z}] fitted error
    list [near [::rimtune::model::section_frequency $fitted p1] 50 0.01] \
        [near [::rimtune::model::section_frequency $fitted p2] 400e3 0.01] \
        [near [::rimtune::model::section_frequency $fitted z] -250e3 0.01] [expr {$error < 0.1}]
} -result {ok ok ok 1}

test predict_fit_right {a fit started in the left half-plane finds a right half-plane zero} -body {
    set curve [::rimtune::predict::band [synthetic 3000 50 400e3 2e6]]
    lassign [::rimtune::predict::fit $curve [sections_of 3000 50 400e3 -2e6] {gain p1 p2 z}] fitted error
    near [::rimtune::model::section_frequency $fitted z] 2e6 0.02
} -result ok

test predict_fit_too_few {a curve of fewer points than twice the parameters fails} -body {
    ::rimtune::predict::fit [lrange [synthetic 3000 50 400e3 -250e3] 0 6] [sections_of 3000 50 400e3 -250e3] {gain p1 p2 z}
} -returnCodes error -match glob -result {*too few*}

test predict_roots {roots of (s + 1)(s + 1e3)(s + 1e6) in rad/s} -body {
    set polynomial [::rimtune::model::pmul [::rimtune::model::pmul {1.0 1.0} {1e3 1.0}] {1e6 1.0}]
    lmap found [::rimtune::model::roots $polynomial] {format %.4g [lindex $found 0]}
} -result {-1 -1000 -1e+06}

# ------------------------------------------------------------------------------
# Model at one operating point
# ------------------------------------------------------------------------------

set sizes [::rimtune::predict::cell_sizes cells/ldo.spice]
set point [dict get [::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6}] 1e-6]
set values [::rimtune::model::values $point $sizes 50e-12]

# At 50 pF the output pole lies far below the tail branch's corner 1/(2 pi
# Rt Ct), so by hand Ct is a plain capacitor beside Cout.
test predict_output_pole_hand {the model's output pole within 5 % of a hand calculation, tt, 1 uA, 50 pF} -body {
    set devices [dict get $point devices]
    set unit [::rimtune::model::mim 22.2 22.2]
    set rx [expr {1 / ([dict get $devices XMP gds] + 1 / (2 * [::rimtune::model::xhigh 1.41 270]))}]
    set cout [expr {50e-12 + ([dict get $sizes CO_N] + [dict get $sizes CD_N]) * $unit + [dict get $devices XMP capbd] + [dict get $devices XMP cgdo]
                    + [dict get $devices XMP cgd]}]
    near [dict get [::rimtune::model::named_poles $values] output] [expr {1 / (2 * $pi * $rx * $cout)}] 0.05
} -result ok

test predict_product {the product form of the model's sections equals its loop gain} -body {
    set sections [::rimtune::model::sections $values]
    lmap frequency {10 1e4 1e5 1e6 1e7} {
        lassign [::rimtune::model::loop_gain $values $frequency] re im
        lassign [::rimtune::model::product $sections [expr {2 * $pi * $frequency}]] pr pi_
        expr {hypot($re - $pr, $im - $pi_) < 1e-6 * hypot($re, $im)}
    }
} -result {1 1 1 1 1}

test predict_sections_named {the model names p1, the tail pole, p2, p3 and three zeros} -body {
    lmap section [::rimtune::model::sections $values] {lindex $section 1}
} -result {gain p1 pt p2 p3 z zg zt}

test predict_sizes {the cell's sizes as the model reads them} -body {
    dict get $sizes
} -result {CC_N 4 CO_N 6 CD_N 10 MIM_W 22.2 RC_L 18 RD_L 270}

test predict_sizes_missing {a cell without Cc fails} -body {
    set path [makeFile "XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2\nXRC gate rcc VSS x w=0.35 l=38\nXR1 a b c x l=270" cell.spice]
    ::rimtune::predict::cell_sizes $path
} -cleanup {
    removeFile cell.spice
} -returnCodes error -match glob -result {*has no CC capacitor}

# The swapped-poles fault must change the named poles and nothing else.
test predict_swapped_patch {the swapped-poles patch applies and swaps the named poles only} -body {
    set folder [makeDirectory swapped]
    file mkdir [file join $folder rimtune]
    file copy rimtune/model.tcl [file join $folder rimtune model.tcl]
    exec patch -s -p1 -d $folder -i [file join $root tests faults swapped_poles.patch]
    set margin [::rimtune::model::margin $values]
    set named [::rimtune::model::named_poles $values]
    namespace eval ::swapped {}
    set text [::tcltest::viewFile [file join $folder rimtune model.tcl]]
    uplevel #0 [string map {::rimtune::model ::swapped::model} $text]
    list [expr {[::swapped::model::margin [dict get $values]] eq $margin}] \
        [near [dict get [::swapped::model::named_poles $values] gain_stage] [dict get $named output] 1e-9] \
        [near [dict get [::swapped::model::named_poles $values] output] [dict get $named gain_stage] 1e-9]
} -cleanup {
    removeDirectory swapped
    namespace delete ::swapped
} -result {1 ok ok}

# ------------------------------------------------------------------------------
# Predict bench against the loop bench
# ------------------------------------------------------------------------------

# The predict bench run as signoff runs it, at tt on the schematic; its Tian
# curve at 1 uA, 50 pF and VIN 1.8 V against the loop bench of the sign-off.
test predict_bench_loop {crossover and margin of the predict bench against the loop bench} -body {
    global env
    set folder [makeDirectory predict_bench]
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $handle ".temp 27"
    puts $handle ".param vdd=1.8"
    close $handle
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file normalize cells/ldo.spice] \
        SIGNOFF_DIR $folder SIGNOFF_CORNER tt]
    set status [catch {exec tclsh benches/ldo_predict.tcl schematic 2>@1} output]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} { unset env($name) }
    array set env $saved
    if {$status} { error "predict bench failed: $output" }
    set results [::rimtune::predict::read_results [file join $folder prediction.txt]]
    lassign [::rimtune::predict::crossover [::rimtune::predict::read_curve \
        [file join $folder 1u_50p_1.8 loop.txt]] bench] margin crossover

    set handle [open benches/ldo_loop.sp]
    set deck [string map {".param iload=1u cload=0" ".param iload=1u cload=50p"} [read $handle]]
    close $handle
    set deck [makeFile $deck loop_50p.sp]
    lassign [run_deck_on cells/ldo.spice $deck tt 27 vdd 1.8] status output
    removeFile loop_50p.sp
    if {$status} { error "loop bench failed: [string range $output end-300 end]" }
    set bench_margin [figure $output pm_deg]
    set bench_crossover [figure $output ugf_hz]
    list [llength [dict keys $results]] [expr {abs($margin - $bench_margin) < 0.2}] \
        [near $crossover $bench_crossover 0.01]
} -cleanup {
    removeDirectory predict_bench
} -result {12 1 ok}

cleanupTests
