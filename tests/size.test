# ==============================================================================
# size.test  Sizing stage of rimtune
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
lappend auto_path $root
package require rimtune

set spec [::rimtune::spec::read specs/sensor_node.tcl]
set rules $::rimtune::size::rules

# ------------------------------------------------------------------------------
# Kit equations against the hand sizing
# ------------------------------------------------------------------------------

test size_rc {Rc of 38 um is 280.1 kOhm} -body {
    format %.1f [expr {[::rimtune::size::xhigh 0.35 38] / 1e3}]
} -result 280.1

test size_divider_half {a 270 um divider half is 398.9 kOhm} -body {
    format %.1f [expr {[::rimtune::size::xhigh 1.41 270] / 1e3}]
} -result 398.9

test size_mim {a 22.2 um MiM square holds 0.999 pF} -body {
    format %.3f [expr {[::rimtune::size::mim 22.2 22.2] * 1e12}]
} -result 0.999

# ------------------------------------------------------------------------------
# Divider rounding
# ------------------------------------------------------------------------------

# iq_max that makes the needed length come out at a given value
proc spec_for_length {length} {
    global spec rules
    set resistance [expr {2000.0 * ($length - 0.0592) / 1.354 + 2 * 188.2 / (1.354 + 1.41)}]
    set share [expr {[dict get $spec vout] / (2 * $resistance * [dict get $rules resistor_hot])}]
    return [dict replace $spec iq_max [expr {$share / [dict get $rules divider_share]}]]
}

test size_divider_on_grid {a need of 269.99 um draws 270 um} -body {
    ::rimtune::size::divider [spec_for_length 269.99] $rules
} -output * -match glob -result 270.0

test size_divider_past_grid {a need of 270.01 um draws 280 um} -body {
    ::rimtune::size::divider [spec_for_length 270.01] $rules
} -output * -match glob -result 280.0

test size_divider_mismatch {a large budget draws the divider at its mismatch floor of 176.4 um} -body {
    ::rimtune::size::divider [dict replace $spec iq_max 60e-6] $rules
} -output * -match glob -result 180.0

# ------------------------------------------------------------------------------
# Bias and density
# ------------------------------------------------------------------------------

test size_bias_units {the hand sizing's mirror ratios add up to 4.8125 units} -body {
    ::rimtune::size::bias_units $::rimtune::size::hand
} -result 4.8125

# iq_max that makes the needed XRB length come out at a given value
proc spec_for_bias {length} {
    global spec rules
    set effective [expr {0.35 - 0.056 - 0.0672 * 0.34}]
    set resistance [expr {2000.0 * ($length - 0.0592) / $effective + 2 * 188.2 / ($effective + 1.41)}]
    set current [expr {[dict get $rules bias_vgs] / $resistance}]
    set share [expr {$current * 4.8125 * [dict get $rules ptat_hot] / [dict get $rules resistor_hot]}]
    return [dict replace $spec iq_max [expr {$share / [dict get $rules bias_share]}]]
}

test size_bias_default {the default budget draws XRB 40 um, as the hand sizing} -body {
    ::rimtune::size::bias $spec $rules $::rimtune::size::hand
} -output * -match glob -result 40.0

test size_bias_on_grid {a need of 39.99 um draws 40 um, 40.01 um draws 45 um} -body {
    list [::rimtune::size::bias [spec_for_bias 39.99] $rules $::rimtune::size::hand] \
        [::rimtune::size::bias [spec_for_bias 40.01] $rules $::rimtune::size::hand]
} -output * -match glob -result {40.0 45.0}

test size_bias_floor {a very large budget draws XRB at its 5 um floor} -body {
    ::rimtune::size::bias [dict replace $spec iq_max 1e-3] $rules $::rimtune::size::hand
} -output * -match glob -result 5

test size_density_kept {at the hand sizing's current no width changes} -body {
    set sizes [::rimtune::size::density $rules $::rimtune::size::hand 40]
    expr {[::rimtune::size::fill templates/ldo.spice $sizes "* test"]
          eq [::rimtune::size::fill templates/ldo.spice $::rimtune::size::hand "* test"]}
} -output * -match glob -result 1

test size_density_lower {a lower current keeps the widths} -body {
    set sizes [::rimtune::size::density $rules $::rimtune::size::hand 80]
    list [dict get $sizes MA_W] [dict get $sizes MB4_NF]
} -output * -match glob -result {10.0 4}

test size_density_higher {a current just above the hand sizing's draws the widths 1.5 times} -body {
    set sizes [::rimtune::size::density $rules $::rimtune::size::hand 39.9]
    list [dict get $sizes MA_W] [dict get $sizes MB4_W] [dict get $sizes MB4_NF] [dict get $sizes MK16_W] \
        [dict get $sizes MC1_W] [::rimtune::size::bias_units $sizes]
} -output * -match glob -result {15.0 24.0 6 15.0 32 4.8125}

# ------------------------------------------------------------------------------
# Pass device and pair
# ------------------------------------------------------------------------------

test size_gate_floor {the gate floor is VREF less 0.2 V} -body {
    list [::rimtune::size::gate_floor $spec $rules] [::rimtune::size::gate_floor {vref 0.9} $rules]
} -result {0.39999999999999997 0.7}

test size_trial_widths {the trial widths scale with the heaviest load on a 0.5 um grid} -body {
    list [::rimtune::size::trial_widths $spec $rules] \
        [::rimtune::size::trial_widths [dict replace $spec iload_max 50e-6] $rules]
} -result {{20 25 30 35 40 50 60 80 100 130 160} {5 6.5 7.5 9 10 12.5 15 20 25 32.5 40}}

test size_fingers {fingers of at most 5 um} -body {
    lmap width {5 5.01 50 7.5} { ::rimtune::size::fingers $rules $width }
} -result {1 2 10 2}

# The hand calculation of LDO Hand Sizing, Section 2.4: the pair 10/2 gives
# 6.0 / sqrt(20) x sqrt(2) = 1.897 mV, the mirror 4/4 12.0 / 4 x sqrt(2) =
# 4.243 mV, which a gm ratio of 0.5 refers to the input as 2.121 mV.
test size_offset_hand {the pair and mirror offset matches the hand calculation} -body {
    format %.3f [expr {[::rimtune::size::offset $rules $::rimtune::size::hand 0.5] * 1e3}]
} -result 2.846

test size_offset_within {an offset within the allowance keeps the pair} -body {
    set sizes [::rimtune::size::pair_width $spec $rules $::rimtune::size::hand 0.556]
    list [dict get $sizes MA_W] [dict get $sizes ML_W]
} -output * -match glob -result {10 4}

test size_offset_past {an offset just past the allowance widens pair and mirror 1.5 times} -body {
    # VREF at which 3.03 mV is just past 0.6 % of it
    set sigma [::rimtune::size::offset $rules $::rimtune::size::hand 0.556]
    set vref [expr {$sigma / 0.006 * 0.9999}]
    set sizes [::rimtune::size::pair_width [dict replace $spec vref $vref] $rules $::rimtune::size::hand 0.556]
    list [dict get $sizes MA_W] [dict get $sizes ML_W]
} -output * -match glob -result {15.0 6.0}

# ------------------------------------------------------------------------------
# Quiescent row
# ------------------------------------------------------------------------------

# operating points with the supply current at ff, 125 C, VIN 3.3 V, 1 uA
proc supplied {current} {
    return [dict create "ff_hot 125 3.3 1e-6" [dict create supply [expr {$current + 1e-6}]]]
}

test size_quiescent_at_limit {a corrected figure at iq_max passes, one just above stops the sizing} -body {
    list [format %.3f [expr {[::rimtune::size::quiescent $spec [supplied [expr {6e-6 * 0.77}]]] * 1e6}]] \
        [catch {::rimtune::size::quiescent $spec [supplied [expr {6.001e-6 * 0.77}]]} message] $message
} -output * -match glob -result {6.000 1 {size: the quiescent row (iq_max 6.0 uA) is not met; the best is 6.001 uA at ff, 125 C, VIN 3.3 with every res_xhigh_po at 0.77}}

test size_quiescent_missing {no point at ff, 125 C stops the sizing} -body {
    ::rimtune::size::quiescent $spec {}
} -returnCodes error -result {size: no operating point at ff, 125 C, VIN 3.3 and 1e-6 A for the quiescent row}

# ------------------------------------------------------------------------------
# Output capacitor and clamp
# ------------------------------------------------------------------------------

test size_output_default {the default specification keeps six squares} -body {
    ::rimtune::size::output_squares $spec $::rimtune::size::hand
} -output * -match glob -result 6

test size_output_scaled {five times the step and a smaller undershoot take more squares, a load capacitor fewer} -body {
    list [::rimtune::size::output_squares [dict replace $spec iload_max 996e-6] $::rimtune::size::hand] \
        [::rimtune::size::output_squares [dict replace $spec undershoot_max 0.1] $::rimtune::size::hand] \
        [::rimtune::size::output_squares [dict replace $spec cload_min 3e-12] $::rimtune::size::hand] \
        [::rimtune::size::output_squares [dict replace $spec cload_min 10e-12] $::rimtune::size::hand]
} -output * -match glob -result {30 9 3 0}

test size_clamp_default {the hand sizing's Cc and bias give 20 pull-up and 10 shunt units} -body {
    set sizes [::rimtune::size::clamp $rules $::rimtune::size::hand]
    list [dict get $sizes MK8_NF] [dict get $sizes MK8_W] [dict get $sizes MK13_NF] [dict get $sizes MK13_W]
} -output * -match glob -result {20 40 10 20}

test size_clamp_grid {a need just past 20 units draws 25, and the shunt 15} -body {
    # XRB length at which 1.15 Cc 1.5 V/us needs 20.001 units of the bias current
    set current [expr {1.15 * 2 * [::rimtune::size::mim 22.2 22.2] * 1.5e6 / 20.001}]
    set resistance [expr {[dict get $rules bias_vgs] / $current}]
    set effective [expr {0.35 - 0.056 - 0.0672 * 0.34}]
    set length [expr {0.0592 + ($resistance - 2 * 188.2 / ($effective + 1.41)) * $effective / 2000.0}]
    set sizes [::rimtune::size::clamp $rules [dict replace $::rimtune::size::hand RB_L $length]]
    list [dict get $sizes MK8_NF] [dict get $sizes MK13_NF]
} -output * -match glob -result {25 15}

test size_hand_cell {the hand sizing types out its own cell} -body {
    set text [::rimtune::size::fill templates/ldo.spice $::rimtune::size::hand "* test"]
    set handle [open tests/cases/ldo_hand.spice]
    set committed [read $handle]
    close $handle
    expr {[lrange [split $text \n] 1 end] eq [lrange [split $committed \n] 1 end]}
} -result 1

test size_tail_width {the tail follows the crossings' widening on a 0.5 um grid and never narrows} -body {
    set hand $::rimtune::size::hand
    lmap ratio {2 1.5 1.01 1 0.6} {
        dict get [::rimtune::size::tail_width $rules $hand $ratio] MT_W
    }
} -output * -match glob -result {12 9 6.5 6 6}

# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

test size_fill_missing {a size left out names its placeholder} -body {
    ::rimtune::size::fill templates/ldo.spice [dict remove $::rimtune::size::hand MT_W] "* test"
} -returnCodes error -result {size: no value for MT_W}

test size_fill_count {a count expands into numbered instances} -body {
    set sizes [dict replace $::rimtune::size::hand CC_N 3]
    set text [::rimtune::size::fill templates/ldo.spice $sizes "* test"]
    list [regexp -all -line {^XCC\d } $text] [regexp -line {^XCC3 rcc VOUT } $text] [string first @ $text]
} -result {3 1 -1}

# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------

test size_worst_forward {the least margin is found first in the list} -body {
    lindex [::rimtune::size::worst_row {{tt 27 1.8 1e-6 0 61.0 1 1 1} {ss 125 3.3 1e-6 0 70.0 1 1 1}}] 5
} -result 61.0

test size_worst_backward {the least margin is found last in the list} -body {
    lindex [::rimtune::size::worst_row {{ss 125 3.3 1e-6 0 70.0 1 1 1} {tt 27 1.8 1e-6 0 61.0 1 1 1}}] 5
} -result 61.0

test size_worst_empty {no point is an error} -body {
    ::rimtune::size::worst_row {}
} -returnCodes error -result {size: no predicted point}

# ------------------------------------------------------------------------------
# Model against the hand sizing and the loop bench
# ------------------------------------------------------------------------------

# tt, 27 C, VIN 1.8 V, 1 uA, 50 pF on the committed cell
set point [dict get [::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6}] 1e-6]
set sizes [::rimtune::predict::cell_sizes cells/ldo.spice]
set values [::rimtune::model::values $point $sizes 50e-12]

# The model leaves out the start-up clamp, which is cut off at the operating
# point, so the bench runs on the committed cell. The targets are the
# prediction report's: 10 deg and a factor of 1.5.
test size_margin_bench {predicted margin and crossover of the sizing within the targets of the loop bench} -body {
    lassign [::rimtune::model::margin $values] predicted crossover
    set handle [open benches/ldo_loop.sp]
    set deck [string map {".param iload=1u cload=0" ".param iload=1u cload=50p"} [read $handle]]
    close $handle
    set deck [makeFile $deck loop_50p.sp]
    lassign [run_deck_on cells/ldo.spice $deck tt 27 vdd 1.8] status output
    removeFile loop_50p.sp
    if {$status} { error "loop bench failed: [string range $output end-300 end]" }
    set bench [figure $output pm_deg]
    set bench_crossover [figure $output ugf_hz]
    set ratio [expr {$crossover / $bench_crossover}]
    if {abs($predicted - $bench) > 10 || max($ratio, 1 / $ratio) > 1.5} {
        error "predicted $predicted deg at $crossover Hz against $bench deg at $bench_crossover Hz"
    }
    format "%+.1f deg %.3fx" [expr {$predicted - $bench}] $ratio
} -match glob -result *

# ------------------------------------------------------------------------------
# Selection of the pass width and the compensation
# ------------------------------------------------------------------------------

set widths {30 45.40 35 16.88 40 6.59 50 2.57 60 1.87 80 1.44}

test size_pass_sized {the trial widths of the sizing give 50 um and 10 mV at 37.8 um} -body {
    lassign [::rimtune::size::pass_choice $widths 43.5 4.5] width crossing below
    list $width [format %.1f $crossing] $below
} -result {50 37.8 1}

test size_pass_order {the same table in reverse order gives the same choice} -body {
    set reversed {}
    foreach {width regulation} $widths { set reversed [linsert $reversed 0 $width $regulation] }
    lrange [::rimtune::size::pass_choice $reversed 43.5 4.5] 0 0
} -result 50

test size_pass_at_limit {a width at exactly 4.5 mV is taken, one at 4.501 mV is not} -body {
    list [lindex [::rimtune::size::pass_choice {30 20 40 4.5 50 2} 0 4.5] 0] \
        [lindex [::rimtune::size::pass_choice {30 20 40 4.501 50 2} 0 4.5] 0]
} -result {40 50}

test size_pass_at_floor {a width at exactly the floor is taken, one just below it is not} -body {
    list [lindex [::rimtune::size::pass_choice {30 20 40 3 50 2} 40 4.5] 0] \
        [lindex [::rimtune::size::pass_choice {30 20 40 3 50 2} 40.01 4.5] 0]
} -result {40 50}

test size_pass_all_met {where every width holds 10 mV the narrowest within the limit is taken} -body {
    ::rimtune::size::pass_choice {20 5 30 3 40 2} 0 4.5
} -result {30 {} 1}

test size_pass_never_met {where no width holds the limit the choice fails with the best figure} -body {
    ::rimtune::size::pass_choice {20 30 30 20 40 12} 0 4.5
} -returnCodes error -result {size: no trial width at or above the floor of 0.0 um keeps load regulation within 4.5 mV; the best is 12.00 mV at 40 um}

test size_pass_zero {a regulation of 0 mV crosses 10 mV at its own width} -body {
    ::rimtune::size::pass_choice {30 20 40 0} 0 4.5
} -result {40 40 1}

test size_pass_empty {no trial width is an error} -body {
    ::rimtune::size::pass_choice {} 0 4.5
} -returnCodes error -result {size: no trial width has a valid operating point}

test size_cc_margin_edge {a worst margin of 55 deg is taken, 54.99 deg is not} -body {
    list [::rimtune::size::compensation_choice {{1 10 55.0 0.3} {2 10 60 0.3}} 55 0.6] \
        [::rimtune::size::compensation_choice {{1 10 54.99 0.3} {2 10 60 0.3}} 55 0.6]
} -result {{1 10} {2 10}}

test size_cc_product_edge {beta G Rc of 0.6 is taken, 0.601 is not} -body {
    list [::rimtune::size::compensation_choice {{2 38 60 0.6} {2 34 60 0.55}} 55 0.6] \
        [::rimtune::size::compensation_choice {{2 38 60 0.601} {2 34 60 0.55}} 55 0.6]
} -result {{2 38} {2 34}}

test size_cc_longest_any_order {the longest passing Rc is taken in either order} -body {
    set trials {{2 30 60 0.5} {2 38 58 0.58} {2 34 59 0.55} {2 42 57 0.64}}
    list [::rimtune::size::compensation_choice $trials 55 0.6] \
        [::rimtune::size::compensation_choice [lreverse $trials] 55 0.6]
} -result {{2 38} {2 38}}

test size_cc_smallest_first {the smallest Cc is taken before a longer Rc of a larger Cc} -body {
    list [::rimtune::size::compensation_choice {{3 50 70 0.5} {2 10 56 0.1}} 55 0.6] \
        [::rimtune::size::compensation_choice {{2 10 56 0.1} {3 50 70 0.5}} 55 0.6]
} -result {{2 10} {2 10}}

test size_cc_tie {two equal candidates give one choice} -body {
    ::rimtune::size::compensation_choice {{2 38 60 0.5} {2 38 60 0.5}} 55 0.6
} -result {2 38}

test size_cc_none {no passing candidate fails with the best margin} -body {
    ::rimtune::size::compensation_choice {{1 10 50 0.3} {2 10 54 0.3} {2 50 53 0.7}} 55 0.6
} -returnCodes error -result {size: no candidate holds the phase_margin row with 55 deg and beta G Rc at most 0.6; the best margin is 54.00 deg at 2 Cc squares and Rc 10 um}

test size_row_loads {the loads of the phase_margin row follow the specification} -body {
    list [::rimtune::size::row_loads {iload_min 1e-6 iload_max 200e-6}] \
        [::rimtune::size::row_loads {iload_min 2e-6 iload_max 1e-3}] \
        [::rimtune::size::row_loads {iload_min 20e-6 iload_max 200e-6}]
} -result {{1e-6 2e-5 200e-6} {2e-6 0.0001 1e-3} {2e-5 200e-6}}

# ------------------------------------------------------------------------------
# Bad specification
# ------------------------------------------------------------------------------

test size_bad_spec {a bad spec stops the sizing and writes nothing} -body {
    set folder [makeDirectory size_bad]
    set output [file join $folder ldo.spice]
    set status [catch {exec [file join $root bin rimtune] size tests/cases/spec_missing_key.tcl \
        -out $output -work [file join $folder work] 2>@1} message]
    # Tcl adds a line of its own when the command exits non-zero
    regsub {\nchild process exited abnormally$} $message {} message
    list $status [llength [split [string trim $message] \n]] [file exists $output]
} -cleanup {
    removeDirectory size_bad
} -result {1 1 0}

cleanupTests
