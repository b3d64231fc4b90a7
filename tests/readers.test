# ==============================================================================
# readers.test  Sign-off budget, study scans and the test runner
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root benches study lib.tcl]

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

# exit code and output of tclsh on the arguments, with stderr after stdout;
# prefix goes before tclsh, as env does
proc run_tcl {prefix args} {
    set code 0
    if {[catch {exec {*}$prefix tclsh {*}$args 2>@1} output options]} {
        set code -1
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} { set code $status }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# ------------------------------------------------------------------------------
# Sign-off budget
# ------------------------------------------------------------------------------

# Spec folder of a dc run and a loop run, with the logs of the case files.
# Each deck is written at a fixed time and each log the given seconds later.
proc budget_tree {{seconds {dc 12 loop 30}}} {
    set spec [file join [makeDirectory budget_[clock clicks]] spec]
    set start 1700000000
    foreach {bench point} {dc tt_iload_1u_vdd_1.8 loop tt_cload_50p_iload_1u_vdd_1.8} {
        set run [file join $spec $bench $point]
        file mkdir $run
        write_text [file join $run run.sp] "* run at tt, 1.8 V, 27 C\n.end\n"
        file copy tests/cases/budget_$bench.txt [file join $run run.log]
        file mtime [file join $run run.sp] $start
        file mtime [file join $run run.log] [expr {$start + [dict get $seconds $bench]}]
    }
    return $spec
}

proc run_budget {spec {prefix {}}} {
    run_tcl $prefix benches/budget.tcl $spec
}

# exit code and last line of the budget
proc budget_failure {spec {prefix {}}} {
    lassign [run_budget $spec $prefix] code output
    list $code [lindex [split [string trim $output] \n] end]
}

# the one run of a bench of the spec folder
proc case_run {spec bench} {
    lindex [glob -type d -directory [file join $spec $bench] *] 0
}

# stat that prints the given text, first on PATH
proc fake_stat {text {code 0}} {
    set dir [makeDirectory stat_[clock clicks]]
    set path [file join $dir stat]
    write_text $path "#!/bin/sh\necho '$text'\nexit $code\n"
    file attributes $path -permissions 0755
    return [list env PATH=$dir:$::env(PATH)]
}

# The seconds set on the files are the second calculation of the table.
test budget_good {runs and seconds of each bench from the times of deck and log} -body {
    lassign [run_budget [budget_tree]] code output
    list $code [lrange [split [string trim $output] \n] 1 end]
} -result {0 {{dc              1        12      12.0} {loop            1        30      30.0} {total           2        42}}}

test budget_same_time {a log written in the second of its deck takes 0 s} -body {
    lassign [run_budget [budget_tree {dc 0 loop 30}]] code output
    list $code [lindex [split [string trim $output] \n] 1]
} -result {0 {dc              1         0       0.0}}

test budget_log_older {a log one second older than its deck fails} -body {
    budget_failure [budget_tree {dc -1 loop 30}]
} -match glob -result {1 {budget.tcl: */dc/tt_iload_1u_vdd_1.8 has a log older than its deck}}

test budget_missing_folder {a missing spec folder fails} -body {
    run_budget build/no_such_spec
} -result {1 {budget.tcl: no sign-off spec folder 'build/no_such_spec'}}

test budget_empty_spec {a spec folder without benches fails} -body {
    set dir [makeDirectory budget_empty]
    lassign [run_budget $dir] code output
    removeDirectory budget_empty
    list $code [string match "*budget.tcl: no bench folder in *budget_empty" $output]
} -result {1 1}

test budget_bench_no_runs {a bench folder without runs fails, the other benches are still listed} -body {
    set spec [budget_tree]
    file mkdir [file join $spec psrr]
    lassign [run_budget $spec] code output
    list $code [regexp -line {^total +2 +42$} $output] \
        [string match "*budget.tcl: bench folder */psrr holds no runs" $output]
} -result {1 1 1}

test budget_no_log {a run without its log fails} -body {
    set spec [budget_tree]
    file delete [file join [case_run $spec loop] run.log]
    budget_failure $spec
} -match glob -result {1 {budget.tcl: */loop/tt_cload_50p_iload_1u_vdd_1.8 has no deck or no log}}

# The failed log is that of a loop run whose deck gave Xdut an extra node.
test budget_failed_run {a run whose ngspice stopped on an error fails} -body {
    set spec [budget_tree]
    set log [file join [case_run $spec loop] run.log]
    file copy -force tests/cases/budget_failed.txt $log
    file mtime $log 1700000030
    budget_failure $spec
} -match glob -result {1 {budget.tcl: */loop/tt_cload_50p_iload_1u_vdd_1.8 failed: Simulation interrupted due to error!}}

test budget_guard_error {a run that the operating-point guard rejected fails} -body {
    set spec [budget_tree]
    set log [file join [case_run $spec dc] run.log]
    write_text $log "[read_text $log]error: no operating point within the rails and at rest\n"
    file mtime $log 1700000012
    budget_failure $spec
} -match glob -result {1 {budget.tcl: */dc/* failed: error: no operating point within the rails and at rest}}

test budget_no_analysis {a run whose log holds no analysis fails} -body {
    set spec [budget_tree]
    set log [file join [case_run $spec dc] run.log]
    write_text $log ""
    file mtime $log 1700000012
    budget_failure $spec
} -match glob -result {1 {budget.tcl: */dc/* failed: ran no analysis}}

test budget_failed_measure {a failed measure alone leaves the run counted} -body {
    set spec [budget_tree]
    set log [file join [case_run $spec loop] run.log]
    write_text $log "[read_text $log]meas ac gm_at when vp(loop)=-180 failed!\n"
    file mtime $log 1700000030
    lindex [run_budget $spec] 0
} -result 0

foreach {name text} {
    garbled  12O0.5
    nan      nan
    minus    -nan
    inf      inf
    empty    {}
} {
    test budget_stat_$name "stat printing '$text' fails" -body {
        budget_failure [budget_tree] [fake_stat $text]
    } -match glob -result [list 1 "budget.tcl: stat gives '$text' for *"]
}

test budget_stat_fails {a stat that exits with an error fails} -body {
    budget_failure [budget_tree] [fake_stat {stat: cannot stat} 1]
} -match glob -result {1 {budget.tcl: stat failed on *}}

# ------------------------------------------------------------------------------
# Log scan of the study scripts
# ------------------------------------------------------------------------------

set analysis "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"

test study_scan_good {figures of a clean log} -body {
    study::scan run 0 "${analysis}peak_v = 1.2015\nt_start_us = 4.5\n" {peak_v t_start_us}
} -result {{peak_v 1.2015 t_start_us 4.5} {}}

foreach {name value} {
    nan        nan
    minus_nan  -nan
    inf        inf
    minus_inf  -inf
    hex        0x1F4
    octal      0120
} {
    test study_scan_$name "a wanted figure of '$value' fails and reads nan" -body {
        study::scan run 0 "${analysis}peak_v = $value\nt_start_us = 4.5\n" {peak_v t_start_us}
    } -result {{peak_v nan t_start_us 4.5} {{run: no figure peak_v}}}
}

test study_scan_missing {a wanted figure that is not printed fails} -body {
    lindex [study::scan run 0 "${analysis}t_start_us = 4.5\n" {peak_v t_start_us}] 1
} -result {{run: no figure peak_v}}

test study_scan_status {a run that exits with an error fails} -body {
    lindex [study::scan run "child process exited abnormally" "${analysis}peak_v = 1.2\n" {peak_v}] 1
} -result {{run: ngspice exited with child process exited abnormally}}

test study_scan_no_analysis {a log without an analysis fails} -body {
    lindex [study::scan run 0 "peak_v = 1.2\n" {peak_v}] 1
} -result {{run: ngspice ran no analysis}}

test study_scan_failed_log {the log of an ngspice run stopped by an error fails} -body {
    lassign [study::scan run 0 [read_text tests/cases/budget_failed.txt] {pm_deg}] figures failures
    lsort $failures
} -result {{run: Error: incomplete or empty netlist} {run: Simulation interrupted due to error!} {run: ngspice ran no analysis} {run: no figure pm_deg}}

test study_run_empty {a run of no decks fails} -body {
    study::run {} 1
} -returnCodes error -result {study: no decks to run}

# ------------------------------------------------------------------------------
# Configuration copies of the study scripts
# ------------------------------------------------------------------------------

set study_toml "\[\[cell\]\]\nname = \"ldo\"\nschematic = \"cells/ldo.spice\"\n\n\[\[bench\]\]\nname = \"loop\"\ndeck = \"benches/ldo_loop.sp\"\n"

proc study_config {source args} {
    set folder [file join [tcltest::temporaryDirectory] study_config]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder source.toml] $source
    try {
        study::config [file join $folder copy.toml] {*}$args [file join $folder source.toml]
        return [read_text [file join $folder copy.toml]]
    } finally {
        file delete -force $folder
    }
}

test study_config_good {the schematic and a deck are replaced} -body {
    study_config $study_toml build/x/probe.spice {benches/ldo_loop.sp benches/study/clamp_gm.sp}
} -result "\[\[cell\]\]\nname = \"ldo\"\nschematic = \"build/x/probe.spice\"\n\n\[\[bench\]\]\nname = \"loop\"\ndeck = \"benches/study/clamp_gm.sp\"\n"

test study_config_no_schematic {a configuration without a schematic line fails} -body {
    study_config [string map {schematic layout} $study_toml] build/x/probe.spice {}
} -returnCodes error -match glob -result {study: *source.toml has 0 schematic lines, not one}

test study_config_two_schematics {a configuration with two schematic lines fails} -body {
    study_config "$study_toml\nschematic = \"cells/other.spice\"\n" build/x/probe.spice {}
} -returnCodes error -match glob -result {study: *source.toml has 2 schematic lines, not one}

test study_config_no_deck {a deck that the configuration does not name fails} -body {
    study_config $study_toml build/x/probe.spice {benches/ldo_step.sp benches/study/clamp_gm.sp}
} -returnCodes error -match glob -result {study: *source.toml names the deck benches/ldo_step.sp 0 times, not once}

test study_config_dot {a dot of the old deck matches only a dot} -body {
    study_config [string map {ldo_loop.sp ldo_loopxsp} $study_toml] build/x/probe.spice \
        {benches/ldo_loop.sp benches/study/clamp_gm.sp}
} -returnCodes error -match glob -result {study: *names the deck benches/ldo_loop.sp 0 times, not once}

test study_config_missing {a missing configuration fails} -body {
    study::config [file join [tcltest::temporaryDirectory] none.toml] x.spice {} \
        [file join [tcltest::temporaryDirectory] no_such.toml]
} -returnCodes error -match glob -result {couldn't open *no_such.toml*}

# ------------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------------

proc sim_case {name code {pattern {}} {replacement {}}} {
    set text [read_text tests/cases/study_loop_$name.txt]
    if {$pattern ne ""} {
        set changed [regsub -line $pattern $text $replacement]
        if {$changed eq $text} { error "sim_case: '$pattern' changes nothing" }
        set text $changed
    }
    study::sim_points loop $code $text {pm_deg ugf_hz}
}

test study_sim_met {points of a run with every row met} -body {
    lassign [sim_case met 0] points failures
    list [dict size $points] [dict get $points {ss_hot cload=50p iload=1u vdd=1.8}] $failures
} -result {4 {pm_deg 68.218 ugf_hz 1.0294e+05} {}}

test study_sim_range_least {the lower end of a printed range is kept} -body {
    lassign [sim_case met 0 {ugf_hz=1.103e\+05\.\.1.103e\+05} {ugf_hz=1.1e+05..1.2e+05}] points failures
    list [dict get $points {tt cload=50p iload=1u vdd=1.8} ugf_hz] $failures
} -result {1.1e+05 {}}

test study_sim_missed {exit 1 with a missed row and every run read is taken} -body {
    lassign [sim_case missed 1] points failures
    list [dict size $points] $failures
} -result {2 {}}

test study_sim_met_exit_1 {exit 1 without a missed row fails} -body {
    lindex [sim_case met 1] 1
} -result {{loop: signoff sim exited with 1}}

test study_sim_missed_exit_2 {exit 2 with a missed row fails} -body {
    lindex [sim_case missed 2] 1
} -result {{loop: signoff sim exited with 2}}

test study_sim_signal {signoff that does not start or ends on a signal fails} -body {
    lindex [sim_case met -1] 1
} -result {{loop: signoff sim exited with -1}}

test study_sim_failed_run {a run that ngspice stopped fails} -body {
    lassign [sim_case failed 1] points failures
    list [dict size $points] [llength $failures] [lindex $failures 0]
} -match glob -result {0 5 {loop tt cload=50p iload=1u vdd=1.8: no pm_deg in 'ngspice: Too many parameters*}}

test study_sim_none {a figure that signoff prints as none fails} -body {
    lassign [sim_case none 1] points failures
    lindex $failures 0
} -result {loop tt cload=50p iload=1u vdd=1.8: pm_deg=none is no number}

foreach {name value} {
    nan        nan
    minus_nan  -nan
    inf        inf
    range_inf  1e5..inf
    three      1..2..3
} {
    test study_sim_$name "a figure printed as '$value' fails" -body {
        lassign [sim_case met 0 {pm_deg=68.218} "pm_deg=$value"] points failures
        list [dict size $points] $failures
    } -result [list 3 [list "loop ss_hot cload=50p iload=1u vdd=1.8: pm_deg=$value is no number"]]
}

test study_sim_empty {no output fails} -body {
    study::sim_points loop 0 "" {pm_deg ugf_hz}
} -result {{} {{loop: no point read from the output of signoff sim} {loop: signoff sim did not finish}}}

test study_sim_unfinished {output without its last line fails} -body {
    lindex [sim_case met 0 {^Not a sign-off.*$} {}] 1
} -result {{loop: signoff sim did not finish}}

test study_sim_twice {a point printed twice fails} -body {
    lindex [sim_case met 0 {^(loop tt cload=50p iload=20u .*)$} "\\1\n\\1"] 1
} -result {{loop tt cload=50p iload=20u vdd=1.8: printed twice}}

# ------------------------------------------------------------------------------
# wrdata files and the ringing of the load step
# ------------------------------------------------------------------------------

# Damped response of a second-order loop, from 100 us, sampled every 10 ns to
# 250 us. The sign sets the direction of the first swing.
proc damped_file {name damping sign} {
    set natural [expr {2 * acos(-1) * 200e3}]
    set damped  [expr {$natural * sqrt(1 - $damping * $damping)}]
    set decay   [expr {$damping * $natural}]
    set lines {}
    for {set step 0} {$step <= 25000} {incr step} {
        set time [expr {$step * 1e-8}]
        set since [expr {$time - 100e-6}]
        set value 1.2
        if {$since > 0} {
            set value [expr {1.2 + $sign * 1e-3 * exp(-$decay * $since) * sin($damped * $since)}]
        }
        lappend lines [format " %.8e  %.8e" $time $value]
    }
    return [makeFile [join $lines \n] $name]
}

# Successive peaks of one sign are a damped period apart, so their ratio is
# exp(-2 pi z / sqrt(1 - z^2)), 0.1386 at z = 0.3. The first peak comes at a
# phase of atan(sqrt(1 - z^2) / z) of the damped sine.
foreach {name sign} {falling -1 rising 1} {
    test study_ring_$name "ring ratio of a $name response against the second-order formula" -body {
        set damping 0.3
        set root_term [expr {sqrt(1 - $damping * $damping)}]
        set phase [expr {atan($root_term / $damping)}]
        set peak [expr {1e-3 * exp(-$damping * $phase / $root_term) * sin($phase)}]
        set formula [expr {exp(-2 * acos(-1) * $damping / $root_term)}]
        lassign [study::ring_ratio [damped_file ring_$name.txt $damping $sign] 100e-6 150e-6] first ratio
        list [format %.4f $formula] [expr {abs($first / $peak - 1) < 1e-4}] [expr {abs($ratio / $formula - 1) < 1e-3}]
    } -result {0.1386 1 1}
}

test study_wrdata_good {time and value columns} -body {
    study::wrdata [makeFile " 0.00000000e+00  1.20000000e+00\n 1.00000000e-08 -1.19990000e+00" data.txt]
} -result {{0.00000000e+00 1.00000000e-08} {1.20000000e+00 -1.19990000e+00}}

foreach {name line} {
    nan        { 1.00000000e-08  nan}
    minus_nan  { 1.00000000e-08  -nan}
    inf        { 1.00000000e-08  inf}
    three      { 1.00000000e-08  1.2  1.3}
    one        { 1.00000000e-08}
} {
    test study_wrdata_$name "a data line '[string trim $line]' fails with its line" -body {
        study::wrdata [makeFile " 0.00000000e+00  1.20000000e+00\n$line" data.txt]
    } -returnCodes error -match glob -result "study: line 2 of *data.txt is not a time and a value: '$line'"
}

test study_wrdata_empty {an empty data file fails} -body {
    study::wrdata [makeFile "" data.txt]
} -returnCodes error -match glob -result {study: *data.txt holds no data}

test study_wrdata_missing {a missing data file fails} -body {
    study::wrdata build/no_such_step.txt
} -returnCodes error -result {study: cannot read build/no_such_step.txt}

test study_ring_flat {a response that never moves fails} -body {
    study::ring_ratio [damped_file flat.txt 0.3 0] 100e-6 150e-6
} -returnCodes error -match glob -result {study: *flat.txt does not move from its settled level after 100e-6 s}

test study_ring_short {a file that ends before the window fails} -body {
    study::ring_ratio [damped_file short.txt 0.3 1] 100e-6 200e-6
} -returnCodes error -match glob -result {study: *short.txt has no point in the last 5 us before 0.0003* s}

# ------------------------------------------------------------------------------
# Test runner
# ------------------------------------------------------------------------------

# folder of two tiny test files: alpha and gamma pass, beta fails
proc runner_folder {misses} {
    global root
    set dir [makeDirectory runner_[clock clicks]]
    set head "source [list [file join $root tests lib.tcl]]\n"
    write_text [file join $dir one.test] "${head}test alpha {passes} -body {expr 1} -result 1\ntest beta {fails} -body {expr 1} -result 2\ncleanupTests\n"
    write_text [file join $dir two.test] "${head}test gamma {passes} -body {expr 1} -result 1\ncleanupTests\n"
    if {$misses ne ""} {
        write_text [file join $dir misses] $misses
    }
    return $dir
}

proc run_all {dir} {
    lassign [run_tcl {} tests/all.tcl $dir] code output
    list $code [lsearch -all -inline -regexp [split $output \n] {^(listed|unlisted|misses file|\d+ passed|no \.test|\S+: did not)}]
}

test runner_unlisted {an unlisted failure fails the run} -body {
    run_all [runner_folder ""]
} -result {1 {{unlisted failure: beta} {2 passed, 1 failed, 0 listed misses}}}

test runner_listed {a listed miss that fails is printed and does not fail the run} -body {
    run_all [runner_folder "# known failures\n\nbeta   the planted fault is not caught yet\n"]
} -result {0 {{listed miss: beta  the planted fault is not caught yet} {2 passed, 0 failed, 1 listed misses}}}

test runner_listed_passes {a listed miss that passes fails the run} -body {
    run_all [runner_folder "beta fails on purpose\nalpha was failing\n"]
} -result {1 {{listed miss: beta  fails on purpose} {misses file: listed miss alpha now passes, remove it from the misses file} {2 passed, 0 failed, 1 listed misses}}}

test runner_listed_missing {a listed miss that no test file holds fails the run} -body {
    run_all [runner_folder "beta fails on purpose\ndelta was renamed\n"]
} -result {1 {{listed miss: beta  fails on purpose} {misses file: listed miss delta is in no test that ran} {2 passed, 0 failed, 1 listed misses}}}

test runner_no_reason {a listed miss without a reason fails the run} -body {
    run_all [runner_folder "beta\n"]
} -match glob -result {1 {{unlisted failure: beta} {misses file: line 1 of */misses gives no reason for beta} {2 passed, 1 failed, 0 listed misses}}}

test runner_listed_twice {a miss listed twice fails the run} -body {
    run_all [runner_folder "beta one reason\nbeta another reason\n"]
} -match glob -result {1 {{listed miss: beta  one reason} {misses file: line 2 of */misses lists beta again} {2 passed, 0 failed, 1 listed misses}}}

test runner_crash {a test file that stops early fails the run} -body {
    set dir [runner_folder "beta fails on purpose\n"]
    write_text [file join $dir three.test] "error {stopped early}\n"
    run_all $dir
} -result {1 {{three.test: did not finish} {listed miss: beta  fails on purpose} {unlisted failure: three.test} {2 passed, 1 failed, 1 listed misses}}}

test runner_empty {a folder without test files fails} -body {
    run_all [makeDirectory runner_empty]
} -match glob -result {1 {{no .test file in */runner_empty}}}

cleanupTests
