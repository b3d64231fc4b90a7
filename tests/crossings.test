# ==============================================================================
# crossings.test  Reader, worst figures and pending check of the crossings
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

# folder of runs with every crossing and bench from the cases, one file
# replaced where given
proc runs_folder {name {replace {}}} {
    set folder [makeDirectory $name]
    foreach corner [dict keys $::rimtune::crossings::crossings] {
        foreach {bench case} {dc crossings_dc.txt loop crossings_loop.txt step crossings_step.txt} {
            file copy -force tests/cases/$case [file join $folder ${corner}_$bench.txt]
        }
    }
    dict for {file case} $replace {
        if {$case eq ""} {
            file delete [file join $folder $file]
        } else {
            file copy -force tests/cases/$case [file join $folder $file]
        }
    }
    return $folder
}

proc pending_file {name rows} {
    set path [makeFile "" $name]
    write_text $path "# pending\n[join $rows \n]\n"
    return $path
}

# ------------------------------------------------------------------------------
# Row lines
# ------------------------------------------------------------------------------

test crossings_row_met {a met row is read with its worst and its span} -body {
    set row [::rimtune::crossings::row_line \
        "row vout, met: 1.19717 V (at least 1.164, at most 1.236) at sf_cold iload=200u vdd=1.8; 4 values from 1.1972 to 1.2009"]
    dict with row {list $status $worst $unit $limit $where $count $least $greatest $outside}
} -result {met 1.19717 V {at least 1.164, at most 1.236} {sf_cold iload=200u vdd=1.8} 4 1.1972 1.2009 0}

test crossings_row_single {a row of one value prints no count} -body {
    set row [::rimtune::crossings::row_line "row step_peak, met: 1.478643 V (at most 1.8) at sf_cold cload=0 vdd=3.3"]
    dict with row {list $status $worst $count $least $greatest $outside}
} -result {met 1.478643 1 1.478643 1.478643 0}

test crossings_row_missed {a missed row keeps its count outside} -body {
    set row [::rimtune::crossings::row_line \
        "row undershoot, missed: 156.48 mV (at most 150) at sf_hot cload=0 vdd=1.8; 4 values from 143.97 to 156.48, 2 outside"]
    dict with row {list $status $worst $outside}
} -result {missed 156.48 2}

test crossings_row_unmeasured {an unmeasured row names its first run without a value} -body {
    set row [::rimtune::crossings::row_line \
        "row vout_mismatch, not measured: 2 of 160 runs gave no value: at sf_cold iload=200u vdd=1.8 sample 38, ngspice: error: no operating point"]
    dict with row {list $status $failed $runs $where $reason}
} -result {unmeasured 2 160 {sf_cold iload=200u vdd=1.8 sample 38} {ngspice: error: no operating point}}

test crossings_row_unitless {a row without a unit is read} -body {
    set row [::rimtune::crossings::row_line \
        "row ring_back, met: 0.1234 (at most 0.233) at sf_cold cload=0 iload=1u vdd=1.8; 12 values from 0.01 to 0.1234"]
    dict with row {list $worst $unit $count}
} -result {0.1234 {} 12}

test crossings_row_garbled {a garbled figure fails} -body {
    ::rimtune::crossings::row_line "row vout, met: 1.19.7 V (at least 1.164, at most 1.236) at sf_cold; 4 values from 1.1 to 1.2"
} -returnCodes error -match glob -result "crossings: unreadable row line*"

test crossings_row_status {a status that signoff does not print fails} -body {
    ::rimtune::crossings::row_line "row vout, waived: 1.19 V (at least 1.164) at sf_cold"
} -returnCodes error -match glob -result "crossings: unreadable row line*"

test crossings_row_met_outside {a met row with values outside fails} -body {
    ::rimtune::crossings::row_line "row vout, met: 1.1 V (at least 1.164) at sf_cold; 4 values from 1.1 to 1.2, 1 outside"
} -returnCodes error -match glob -result "*is met with 1 values outside"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test crossings_run_good {the rows of a finished run are read in order} -body {
    lmap row [::rimtune::crossings::read_run tests/cases/crossings_step.txt] {dict get $row name}
} -result {undershoot settling step_peak overshoot settling_rise settling_fall}

test crossings_run_unmeasured {a run with an unmeasured row exits 1 and is read} -body {
    lmap row [::rimtune::crossings::read_run tests/cases/crossings_dc_unmeasured.txt] {dict get $row status}
} -result {met met unmeasured}

test crossings_run_missing {a missing run fails} -body {
    ::rimtune::crossings::read_run [file join [makeDirectory crossings_none] sf_cold_dc.txt]
} -returnCodes error -match glob -result "crossings: * is missing"

test crossings_run_no_exit {a run without its exit status fails} -body {
    set path [makeFile "" crossings_no_exit.txt]
    set lines [split [string trimright [read_text tests/cases/crossings_step.txt]] \n]
    write_text $path [join [lrange $lines 0 end-1] \n]
    ::rimtune::crossings::read_run $path
} -returnCodes error -match glob -result "*does not end with the exit status*"

test crossings_run_crashed {a run that stopped before signoff's last line fails} -body {
    set path [makeFile "" crossings_crashed.txt]
    write_text $path "step sf_cold cload=0 vdd=1.8: undershoot_mv=97.254\nTraceback (most recent call last):\nexit 2\n"
    ::rimtune::crossings::read_run $path
} -returnCodes error -match glob -result "crossings: signoff sim did not finish in * (exit 2)"

test crossings_run_status {a run that exits 0 with a missed row fails} -body {
    set path [makeFile "" crossings_status.txt]
    write_text $path [string map {"exit 1" "exit 0"} [read_text tests/cases/crossings_step_missed.txt]]
    ::rimtune::crossings::read_run $path
} -returnCodes error -match glob -result "*exits 0 but misses its rows"

test crossings_run_no_row {a run without a row fails} -body {
    set path [makeFile "" crossings_no_row.txt]
    write_text $path "Not a sign-off. Extracted netlists; runs in x\nexit 0\n"
    ::rimtune::crossings::read_run $path
} -returnCodes error -match glob -result "crossings: no row in *"

# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------

test crossings_worst_min {the least figure is taken in either order} -body {
    list [::rimtune::crossings::worst {{sf_cold 56.4} {fs_hot 54.2}} min] \
        [::rimtune::crossings::worst {{fs_hot 54.2} {sf_cold 56.4}} min]
} -result {{fs_hot 54.2} {fs_hot 54.2}}

test crossings_worst_max {the greatest figure is taken in either order} -body {
    list [::rimtune::crossings::worst {{sf_hot 135.3} {ss_hot_rchigh 136.1}} max] \
        [::rimtune::crossings::worst {{ss_hot_rchigh 136.1} {sf_hot 135.3}} max]
} -result {{ss_hot_rchigh 136.1} {ss_hot_rchigh 136.1}}

test crossings_worst_garbled {a garbled figure fails} -body {
    ::rimtune::crossings::worst {{sf_cold 56.4} {fs_hot n/a}} min
} -returnCodes error -result "crossings: figure 'n/a' at fs_hot is no number"

test crossings_worst_empty {no figure fails} -body {
    ::rimtune::crossings::worst {} max
} -returnCodes error -result "crossings: no figure to judge"

# ------------------------------------------------------------------------------
# Pending check and report
# ------------------------------------------------------------------------------

test crossings_compare {misses, listed rows that are met and listed rows not run are errors} -body {
    set results [dict create sf_hot [::rimtune::crossings::read_run tests/cases/crossings_step_missed.txt]]
    list [::rimtune::crossings::compare $results {}] \
        [::rimtune::crossings::compare $results {rimtune:crossings:sf_hot/undershoot "156.48 mV"}] \
        [::rimtune::crossings::compare $results {rimtune:crossings:sf_hot/undershoot x rimtune:crossings:sf_hot/settling y}] \
        [::rimtune::crossings::compare $results {rimtune:crossings:sf_hot/undershoot x rimtune:crossings:fs_hot/vout z}]
} -result {{{unlisted miss: rimtune:crossings:sf_hot/undershoot (156.48 mV at sf_hot cload=0 vdd=1.8, 2 of 4 outside)}} {} {{listed but met: rimtune:crossings:sf_hot/settling}} {{listed but not judged: rimtune:crossings:fs_hot/vout}}}

test crossings_report_met {every crossing met writes the report and passes} -body {
    set folder [runs_folder crossings_met]
    set out [makeFile "" crossings_met.rst]
    set status [::rimtune::crossings::run -folder $folder -out $out -commit 0000000 \
        -pending [pending_file crossings_met_pending {}]]
    set text [read_text $out]
    list $status [string match "*LDO Corner Crossings*" $text] [regexp {phase_margin\s+69.7278\s+sf_cold} $text] \
        [regexp {undershoot\s+97.254\s+sf_cold} $text]
} -result {0 1 1 1} -output "crossings: wrote *\ncrossings check: passed*" -match glob

test crossings_report_worst {the summary takes the worst crossing} -body {
    set folder [runs_folder crossings_worst {fs_hot_step.txt crossings_step_missed.txt}]
    set out [makeFile "" crossings_worst.rst]
    set status [::rimtune::crossings::run -folder $folder -out $out -commit 0000000 \
        -pending [pending_file crossings_worst_pending {"rimtune:crossings:fs_hot/undershoot 156.48 mV"}]]
    list $status [regexp {undershoot\s+156.48\s+fs_hot\s+sf_hot cload=0 vdd=1.8} [read_text $out]]
} -result {0 1} -output "crossings: wrote *" -match glob

test crossings_report_unlisted {a miss that signoff/pending does not list fails} -body {
    set folder [runs_folder crossings_unlisted {ff_hot_rclow_dc.txt crossings_dc_unmeasured.txt}]
    ::rimtune::crossings::run -folder $folder -out [makeFile "" crossings_unlisted.rst] -commit 0000000 \
        -pending [pending_file crossings_unlisted_pending {}]
} -result 1 -output "*FAILED unlisted miss: rimtune:crossings:ff_hot_rclow/vout_mismatch (2 of 160 runs gave no value*" -match glob

test crossings_report_missing {a run missing from the folder fails} -body {
    set folder [runs_folder crossings_gap {ss_hot_rchigh_loop.txt {}}]
    ::rimtune::crossings::run -folder $folder -out [makeFile "" crossings_gap.rst] -commit 0000000 \
        -pending [pending_file crossings_gap_pending {}]
} -returnCodes error -match glob -result "crossings: *ss_hot_rchigh_loop.txt is missing"

cleanupTests
