# ==============================================================================
# family_report.test  Readers, rows, pending check and report of the family
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
lappend auto_path $root
package require rimtune

namespace eval ::family_test {}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set sensor [::rimtune::spec::read specs/sensor_node.tcl]

# one-sample judgement of a row
proc judged {row value {spec {}}} {
    global sensor
    if {$spec eq ""} { set spec $sensor }
    dict get [::rimtune::family::judge_row $row $spec [list [list $value "tt, VIN 1.8 V"]] {}] status
}

# results of every point of the sensor node's benches, each bench figure at one value
proc uniform_results {vout iq pm undershoot} {
    global sensor
    set figures [dict create dc [list vout_v $vout iq_ua $iq] loop [list pm_deg $pm] step [list undershoot_mv $undershoot]]
    set results {}
    foreach bench {dc loop step} {
        foreach point [::rimtune::family::points $sensor $bench] {
            dict set results $bench [::rimtune::family::key $point] \
                [dict create point $point figures [dict get $figures $bench]]
        }
    }
    return $results
}

proc row_of {rows name} {
    foreach row $rows {
        if {[dict get $row row] eq $name} { return $row }
    }
    error "no row $name"
}

# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

test family_log_good {the figures of a dc run log are read} -body {
    ::rimtune::family::read_log tests/cases/family_report_dc.txt {vout_v iq_ua}
} -result {vout_v 1.19867 iq_ua 2.52512}

test family_log_measure {a figure printed by a measure and an echo is read once} -body {
    ::rimtune::family::read_log tests/cases/family_report_loop.txt {pm_deg ugf_hz}
} -result {pm_deg 100.084 ugf_hz 1.396219e+05}

test family_log_garbled {a garbled number fails the point} -body {
    ::rimtune::family::read_log tests/cases/family_report_garbled.txt {vout_v iq_ua}
} -returnCodes error -match glob -result {unparsed vout_v line 'vout_v = 1.19.867' in *}

test family_log_missing {a missing figure fails the point} -body {
    ::rimtune::family::read_log tests/cases/family_report_nofigure.txt {vout_v iq_ua}
} -returnCodes error -match glob -result {no iq_ua in *}

test family_log_absent {a missing run log fails the point} -body {
    ::rimtune::family::read_log [file join [temporaryDirectory] none run.log] {vout_v}
} -returnCodes error -match glob -result {no run log *}

test family_log_nan {nan is no figure} -body {
    set path [makeFile "pm_deg = nan\n" nan_run.log]
    ::rimtune::family::read_log $path {pm_deg}
} -returnCodes error -match glob -result {unparsed pm_deg line 'pm_deg = nan' in *}

test family_log_two_values {a figure printed with two different values fails} -body {
    set path [makeFile "pm_deg = 60.1\npm_deg = 48.2\n" twice_run.log]
    ::rimtune::family::read_log $path {pm_deg}
} -returnCodes error -match glob -result {pm_deg printed as 60.1 and as 48.2 in *}

# ------------------------------------------------------------------------------
# Output and run folders of signoff sim
# ------------------------------------------------------------------------------

test family_sim_lines {each run line is read as ok or failed, by value} -body {
    set lines [::rimtune::family::read_sim [read_text tests/cases/family_report_sim.txt] dc]
    list [dict size $lines] [dict get $lines "tt iload=0 vdd=1.8"] \
        [string range [dict get $lines "ss_cold iload=0.0002 vdd=3.3"] 0 26] \
        [dict exists $lines "ff_hot iload=0 vdd=1.8"] [dict size [::rimtune::family::read_sim [read_text tests/cases/family_report_sim.txt] loop]]
} -result {17 ok {ngspice: Error: unknown sub} 0 0}

test family_folder_point {a run folder name gives its corner and values} -body {
    list [::rimtune::family::key [::rimtune::family::folder_point ss_cold_iload_0.0_vdd_3.3]] \
         [::rimtune::family::key [::rimtune::family::folder_point ff_hot_cload_50p_iload_1m_vdd_2.0]]
} -result {{ss_cold iload=0 vdd=3.3} {ff_hot cload=5e-11 iload=0.001 vdd=2}}

test family_folder_garbled {a run folder of no corner is refused} -body {
    ::rimtune::family::folder_point tt_hot_iload_1u
} -returnCodes error -result {family: run folder 'tt_hot_iload_1u' names no corner and parameters}

# Run folders of every dc point hold the good log, except one that is left
# out; the output case fails one run and prints no line for another.
test family_collect {a failed run, a missing line and a missing folder fail their points only} -body {
    set run [file join [temporaryDirectory] family_run]
    file delete -force $run
    foreach point [::rimtune::family::points $sensor dc] {
        set name [dict get $point corner]
        foreach parameter {iload vdd} {
            append name _${parameter}_[::rimtune::family::spice_value [dict get $point $parameter]]
        }
        if {$name eq "tt_iload_1u_vdd_3.3"} continue
        file mkdir [file join $run spec dc $name]
        file copy tests/cases/family_report_dc.txt [file join $run spec dc $name run.log]
    }
    set results [::rimtune::family::collect $sensor dc [read_text tests/cases/family_report_sim.txt] $run]
    set failed {}
    dict for {key entry} $results {
        if {[dict exists $entry failure]} {
            lappend failed "$key: [string range [dict get $entry failure] 0 20]"
        }
    }
    file delete -force $run
    list [dict size $results] $failed [dict get $results "tt iload=0 vdd=1.8" figures]
} -result {18 {{tt iload=1e-06 vdd=3.3: no run folder} {ss_cold iload=0.0002 vdd=3.3: run failed: ngspice: } {ff_hot iload=0 vdd=1.8: signoff sim printed n}} {vout_v 1.19867 iq_ua 2.52512}}

# ------------------------------------------------------------------------------
# Points and numbers
# ------------------------------------------------------------------------------

test family_spice_values {values are written and read in SPICE notation} -body {
    set written [lmap value {0 1e-6 0.5e-6 1e-3 50e-12 200e-6 1.8 2.0} {::rimtune::family::spice_value $value}]
    list $written [lmap text {0 0.0 500n 1m 50p 1MEG 2.5e-3} {format %.6g [::rimtune::family::spice_number $text]}]
} -result {{0 1u 500n 1m 50p 200u 1.8 2} {0 0 5e-07 0.001 5e-11 1e+06 0.0025}}

test family_spice_garbled {a value that is no number is refused} -body {
    ::rimtune::family::spice_number 1x5
} -returnCodes error -result {family: '1x5' is no number}

test family_at_lists {each bench sweeps the member's own VIN and loads} -body {
    set spec [::rimtune::spec::read tests/cases/family_heavy_load.tcl]
    lmap bench {dc loop step} {list [::rimtune::family::at_options $spec $bench] [llength [::rimtune::family::points $spec $bench]]}
} -result {{{--at vdd=1.8,3.3 --at iload=0,10u,1m} 18} {{--at vdd=1.8,3.3 --at iload=10u,100u,1m --at cload=0,100p} 36} {{--at vdd=1.8,3.3 --at cload=0,100p} 12}}

test family_at_unique {a load of iload_max/10 equal to iload_min is swept once} -body {
    set spec [dict replace $sensor iload_min 20e-6]
    ::rimtune::family::at_options $spec loop
} -result {--at vdd=1.8,3.3 --at iload=20u,200u --at cload=0,50p}

# ------------------------------------------------------------------------------
# Row judgement
# ------------------------------------------------------------------------------

test family_vout_high {vout 3 % high meets, just above misses} -body {
    list [judged vout 1.236] [judged vout 1.2361]
} -result {met missed}

test family_vout_low {vout 3 % low meets, just below misses} -body {
    list [judged vout 1.164] [judged vout 1.1639]
} -result {met missed}

test family_vout_own {the window follows the member's own vout} -body {
    set spec [::rimtune::spec::read tests/cases/family_vout_1v8.tcl]
    list [judged vout 1.85 $spec] [judged vout 1.8541 $spec] [judged vout 1.7459 $spec] [judged vout 1.2 $spec]
} -result {met missed missed missed}

test family_quiescent {iq at iq_max meets, just above misses} -body {
    list [judged quiescent 6.0] [judged quiescent 6.001]
} -result {met missed}

test family_regulation {load regulation at 10 mV meets, just above misses} -body {
    list [judged load_regulation 10.0] [judged load_regulation 10.01]
} -result {met missed}

test family_margin {margin at pm_min meets, just below misses} -body {
    list [judged phase_margin 45.0] [judged phase_margin 44.99]
} -result {met missed}

test family_undershoot {undershoot at its limit in mV meets, just above misses} -body {
    list [judged undershoot 150.0] [judged undershoot 150.1]
} -result {met missed}

test family_worst_greatest {the greatest quiescent current is picked in either order} -body {
    list [::rimtune::family::worst quiescent $sensor {{2.5 a} {2.9 b}}] \
         [::rimtune::family::worst quiescent $sensor {{2.9 b} {2.5 a}}]
} -result {{2.9 b} {2.9 b}}

test family_worst_least {the least margin is picked in either order} -body {
    list [::rimtune::family::worst phase_margin $sensor {{61 a} {58 b}}] \
         [::rimtune::family::worst phase_margin $sensor {{58 b} {61 a}}]
} -result {{58 b} {58 b}}

test family_worst_window {the vout farthest from the middle is picked in either order} -body {
    list [::rimtune::family::worst vout $sensor {{1.17 low} {1.232 high}}] \
         [::rimtune::family::worst vout $sensor {{1.232 high} {1.17 low}}] \
         [::rimtune::family::worst vout $sensor {{1.23 high} {1.168 low}}]
} -result {{1.232 high} {1.232 high} {1.168 low}}

test family_rows_met {every row of uniform figures is met, with the worst place} -body {
    set rows [::rimtune::family::judge_rows $sensor [uniform_results 1.2 2.5 60 120]]
    lmap row $rows {list [dict get $row row] [dict get $row figure] [dict get $row status]}
} -result {{vout {1.2000 V} met} {quiescent {2.500 uA} met} {load_regulation {0.00 mV} met} {phase_margin {60.00 deg} met} {undershoot {120.0 mV} met}}

test family_regulation_points {load regulation is the VOUT change from the lightest to the heaviest load} -body {
    set results [uniform_results 1.2 2.5 60 120]
    set heavy [dict create corner ss_cold vdd 3.3 iload 200e-6]
    dict set results dc [::rimtune::family::key $heavy] figures {vout_v 1.1895 iq_ua 2.5}
    set row [row_of [::rimtune::family::judge_rows $sensor $results] load_regulation]
    list [dict get $row figure] [dict get $row where] [dict get $row status]
} -result {{10.50 mV} {ss_cold, VIN 3.3 V} missed}

test family_no_figure {a point without a figure gives its row no figure} -body {
    set results [uniform_results 1.2 2.5 60 120]
    set point [dict create corner ff_hot vdd 1.8 cload 50e-12]
    dict set results step [::rimtune::family::key $point] [dict create point $point failure "no undershoot_mv in run.log"]
    set row [row_of [::rimtune::family::judge_rows $sensor $results] undershoot]
    list [dict get $row figure] [dict get $row status] [dict get $row reason]
} -result {{no figure} {no figure} {no figure at ff_hot, VIN 1.8 V, 50 pF (no undershoot_mv in run.log), against at most 150 mV}}

test family_not_run {a point missing from the results gives its row no figure} -body {
    set results [uniform_results 1.2 2.5 60 120]
    dict unset results loop [::rimtune::family::key [dict create corner tt vdd 1.8 iload 1e-6 cload 0]]
    dict get [row_of [::rimtune::family::judge_rows $sensor $results] phase_margin] where
} -result {tt, VIN 1.8 V, 1 uA, 0 pF}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

set judged_keys {rimtune:family:sensor_node/sizing rimtune:family:sensor_node/vout rimtune:family:sensor_node/quiescent}

test family_pending_unlisted {a miss that is not listed fails} -body {
    set errors [::rimtune::family::compare $judged_keys {rimtune:family:sensor_node/quiescent {quiescent 6.100 uA}} {} sensor_node]
    list [llength $errors] [regexp {^unlisted miss: rimtune:family:sensor_node/quiescent +quiescent 6.100 uA$} [lindex $errors 0]]
} -result {1 1}

test family_pending_stale {a listed row that is met fails} -body {
    ::rimtune::family::compare $judged_keys {} {rimtune:family:sensor_node/vout {vout off}} sensor_node
} -result {{listed but met: rimtune:family:sensor_node/vout}}

test family_pending_listed {a listed miss passes} -body {
    ::rimtune::family::compare $judged_keys {rimtune:family:sensor_node/quiescent {quiescent 6.100 uA}} \
        {rimtune:family:sensor_node/quiescent {quiescent 6.1 uA at ff_hot}} sensor_node
} -result {}

test family_pending_unjudged {a listed row of a member of the run that was not judged fails} -body {
    ::rimtune::family::compare $judged_keys {} {rimtune:family:sensor_node/psrr {not a row}} sensor_node
} -result {{listed but not judged: rimtune:family:sensor_node/psrr}}

test family_pending_other {a listed row of a member not in the run is left to its own run} -body {
    ::rimtune::family::compare $judged_keys {} {rimtune:family:heavy_load/quiescent {over}} sensor_node
} -result {}

test family_pending_file {rows of the family are read from a pending file, one without a reason fails} -body {
    set good [makeFile "# pending\nrimtune:datasheet  not built\nrimtune:family:wide_vin/undershoot   undershoot 131.0 mV\n" pending_good]
    set bad [makeFile "rimtune:family:wide_vin/undershoot\n" pending_bad]
    list [::rimtune::family::listed $good] [catch {::rimtune::family::listed $bad} message] $message
} -result {{rimtune:family:wide_vin/undershoot {undershoot 131.0 mV}} 1 {pending: the row 'rimtune:family:wide_vin/undershoot' of */pending_bad gives no reason}} \
  -match glob

# ------------------------------------------------------------------------------
# Members and sizing
# ------------------------------------------------------------------------------

test family_member_name {a member is named by its file without the family_ prefix} -body {
    list [::rimtune::family::member_name specs/sensor_node.tcl] \
         [::rimtune::family::member_name tests/cases/family_vout_1v8_heavy.tcl] \
         [::rimtune::family::member_name /elsewhere/family_wide_vin.tcl]
} -result {sensor_node vout_1v8_heavy wide_vin}

test family_member_empty {a file named family_ alone names no member} -body {
    ::rimtune::family::member_name tests/cases/family_.tcl
} -returnCodes error -result {family: 'tests/cases/family_.tcl' gives no member name}

test family_default_members {the family is the default specification and the six cases} -body {
    lmap path [::rimtune::family::default_members $root] {::rimtune::family::member_name $path}
} -result {sensor_node heavy_load low_power vout_1v5 vout_1v8 vout_1v8_heavy wide_vin}

test family_size_jobs {-jobs is passed only to a sizing that lists it} -body {
    set with "rimtune usage: ...\n -out value  sized netlist\n -jobs value  ngspice processes at once <2>\n"
    set without "rimtune usage: ...\n -out value  sized netlist\n -work value  trial cells\n"
    set taken [::rimtune::family::takes_jobs $with]
    list $taken [::rimtune::family::takes_jobs $without] \
        [::rimtune::family::size_command bin/rimtune s.tcl c.spice w g 2 $taken] \
        [::rimtune::family::size_command bin/rimtune s.tcl c.spice w g 2 0]
} -result {1 0 {bin/rimtune size s.tcl -out c.spice -work w -gmid g -jobs 2} {bin/rimtune size s.tcl -out c.spice -work w -gmid g}}

test family_size_message {a failed sizing is named by its last size: line} -body {
    list [::rimtune::family::size_message "size: pass width 50 um\ncorner temp\nsize: phase_margin 41.20 deg at ss_hot, against 45 deg\nwhile executing\n"] \
         [::rimtune::family::size_message "can't read \"x\": no such variable\n"]
} -result {{size: phase_margin 41.20 deg at ss_hot, against 45 deg} {the sizing failed without a size: line}}

test family_sizes {the sized values are read from a netlist, continuation lines included} -body {
    ::rimtune::family::sizes tests/cases/family_report_sized.spice
} -result {MP_W 130 MP_NF 26 RC_L 22 CC_N 4 CD_N 3 CO_N 2 RB_L 40 RD_L 180 MA_W 12.5 MT_W 6 MK8_NF 20}

test family_sizes_missing {a netlist without a device of the report is refused} -body {
    set text [regsub -line {^XMT .*$} [read_text tests/cases/family_report_sized.spice] {}]
    ::rimtune::family::sizes [makeFile $text sized_without_mt.spice]
} -returnCodes error -match glob -result {family: * gives no w of XMT}

test family_sizes_no_output_capacitor {a netlist without the output capacitor reads none, one without Cc is refused} -body {
    set text [regsub -all -line {^XCO\d+ .*$} [read_text tests/cases/family_report_sized.spice] {}]
    set without_co [dict get [::rimtune::family::sizes [makeFile $text sized_without_co.spice]] CO_N]
    set text [regsub -all -line {^XCC\d+ .*$} [read_text tests/cases/family_report_sized.spice] {}]
    list $without_co [catch {::rimtune::family::sizes [makeFile $text sized_without_cc.spice]} message] \
        [string match "*has no XCC bank" $message]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

test family_config {the configuration copies three corners at the member's VIN and loads} -body {
    set spec [::rimtune::spec::read tests/cases/family_low_power.tcl]
    ::rimtune::family::config_text $spec tests/cases/family_low_power.tcl build/family/low_power/ldo.spice \
        tests/cases/family_report_limits.toml
} -result {# Generated by bin/rimtune family from tests/cases/family_low_power.tcl and the corners of tests/cases/family_report_limits.toml; do not edit.

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {vout = 1, vref = 0.5, ilight = "500n", iheavy = "50u"}

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.8
temp    = -40
params  = {vout = 1, vref = 0.5, ilight = "500n", iheavy = "50u"}

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.8
temp    = 125
res     = "high"
cap     = "high"
params  = {vout = 1, vref = 0.5, ilight = "500n", iheavy = "50u"}

[[cell]]
name      = "ldo"
schematic = "build/family/low_power/ldo.spice"

[[bench]]
name = "dc"
deck = "benches/ldo_dc.sp"

[[bench]]
name = "loop"
deck = "benches/ldo_loop.sp"

[[bench]]
name = "step"
deck = "benches/ldo_step.sp"
}

test family_config_vin {each corner takes the member's lowest VIN} -body {
    set spec [::rimtune::spec::read tests/cases/family_vout_1v8.tcl]
    regexp -all -inline -line {^vdd .*$} [::rimtune::family::config_text $spec s c tests/cases/family_report_limits.toml]
} -result {{vdd     = 2.4} {vdd     = 2.4} {vdd     = 2.4}}

test family_config_corner {a limits file without one of the corners fails} -body {
    set text [regsub {\[\[corner\]\]\nname    = "ff_hot"} [read_text tests/cases/family_report_limits.toml] {[[corner]]
name    = "ff_cold"}]
    ::rimtune::family::config_text $sensor s c [makeFile $text limits_without_ff_hot.toml]
} -returnCodes error -match glob -result {family: */limits_without_ff_hot.toml has no corner ff_hot}

test family_config_garbled {an unreadable line in a corner fails} -body {
    set text [string map {{temp    = 27} {temp    = 27 27}} [read_text tests/cases/family_report_limits.toml]]
    ::rimtune::family::config_text $sensor s c [makeFile $text limits_garbled.toml]
} -returnCodes error -match glob -result {family: line 9 of * cannot be read in its corner: 'temp    = 27 27'}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc sized_member {} {
    global sensor
    dict create name sensor_node path specs/sensor_node.tcl spec $sensor status sized \
        sizes [::rimtune::family::sizes tests/cases/family_report_sized.spice] \
        rows [::rimtune::family::judge_rows $sensor [uniform_results 1.2 2.5 44 120]] failures {} \
        size_seconds 118 bench_seconds 17 runs 66
}

proc failed_member {} {
    dict create name heavy_load path tests/cases/family_heavy_load.tcl \
        spec [::rimtune::spec::read tests/cases/family_heavy_load.tcl] status failed \
        message "size: phase_margin 41.20 deg at ss_hot, against 45 deg" failures {} \
        size_seconds 40 bench_seconds 0 runs 0
}

set run_info {commit abc1234 command {bin/rimtune family -jobs 2 -commit abc1234} seconds 180}

test family_report {the report holds the design, sizes, rows, misses and run} -body {
    set text [::rimtune::family::report [list [sized_member] [failed_member]] $run_info]
    list [string match ".. Generated by bin/rimtune family*" [lindex [split $text \n] 0]] \
        [regexp -all -line {^[1-6]\. \w+$} $text] \
        [regexp -line {^sensor_node  +130 +26 +22 +4 +3 +2 +40 +180 +12.5 +6 +20$} $text] \
        [regexp -line {^phase_margin +at least 45 deg +44.00 deg +tt, VIN 1.8 V, 1 uA, 0 pF +missed$} $text] \
        [regexp -line {^   rimtune:family:heavy_load/sizing +size: phase_margin 41.20 deg} $text] \
        [regexp -line {^   rimtune:family:sensor_node/phase_margin +phase_margin 44.00 deg at tt} $text] \
        [regexp {No cell was sized for heavy_load} $text] \
        [regexp {commit abc1234 by\n``bin/rimtune family -jobs 2 -commit abc1234``, which took 180 s} $text]
} -result {1 6 1 1 1 1 1 1}

test family_report_size {the report refuses a member without one of its sizes} -body {
    set member [sized_member]
    dict unset member sizes MT_W
    ::rimtune::family::report [list $member] $run_info
} -returnCodes error -result {family: the report has no value for sizes/MT_W}

test family_report_figure {the report refuses a row with an empty figure} -body {
    set member [sized_member]
    set rows [dict get $member rows]
    lset rows 1 [dict replace [lindex $rows 1] figure ""]
    dict set member rows $rows
    ::rimtune::family::report [list $member] $run_info
} -returnCodes error -result {family: the report has no value for figure}

test family_report_time {the report refuses a run without its time} -body {
    ::rimtune::family::report [list [sized_member]] [dict remove $run_info seconds]
} -returnCodes error -result {family: the report has no value for seconds}

cleanupTests
