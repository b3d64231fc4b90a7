# ==============================================================================
# datasheet.test  Datasheet tables from cut sign-off runs
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
lappend auto_path $root
package require rimtune
if {[info commands ::rimtune::datasheet::run] eq ""} {
    source [file join $root rimtune datasheet.tcl]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run folder of one block from the cut case files, with a change to its
# values file: the lines of a row left out, or none.
proc run_folder {block {without ""}} {
    set folder [makeDirectory [string trimright run_${block}_$without _]]
    file mkdir [file join $folder spec]
    set lines {}
    foreach line [split [string trimright [read_text tests/cases/datasheet_cut_${block}_values.csv] \n] \n] {
        if {$without ne "" && [string match "$without,*" $line]} continue
        lappend lines $line
    }
    set handle [open [file join $folder spec values.csv] w]
    puts $handle [join $lines \n]
    close $handle
    file copy -force tests/cases/datasheet_cut_${block}_table.md [file join $folder spec table.md]
    file copy -force tests/cases/datasheet_cut_${block}_report.json [file join $folder report.json]
    return $folder
}

# datasheet from the case files, with options given in place of theirs
proc datasheet {args} {
    foreach block {ldo pierce} {
        if {![dict exists $args -$block]} {
            dict set args -$block [run_folder $block]
        }
    }
    set output [makeFile {} datasheet.rst]
    ::rimtune::datasheet::run -commit abc1234 -tables_only 1 -out $output \
        -ldo_config tests/cases/datasheet_cut_ldo.toml -pierce_config tests/cases/datasheet_cut_pierce.toml \
        -pending tests/cases/datasheet_cut_pending {*}$args
    return [read_text $output]
}

# cells of a row of the first simple table after a heading, by the columns
# of its rules
proc table_row {text heading name} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} { error "no heading '$heading'" }
    set rule [lsearch -regexp -start $start $lines {^=+(  =+)+$}]
    set spans {}
    foreach span [regexp -all -indices -inline {=+} [lindex $lines $rule]] {
        lappend spans $span
    }
    set header [lindex $lines [expr {$rule + 1}]]
    set end [lsearch -regexp -start [expr {$rule + 3}] $lines {^=+(  =+)+$}]
    foreach line [lrange $lines [expr {$rule + 3}] [expr {$end - 1}]] {
        if {[string trim [string range $line {*}[lindex $spans 0]]] ne $name} continue
        set row {}
        foreach span $spans {
            lassign $span from to
            if {$span eq [lindex $spans end]} { set to end }
            dict set row [string trim [string range $header $from $to]] [string trim [string range $line $from $to]]
        }
        return $row
    }
    error "no row $name under '$heading'"
}

# figures of a row in the case file: a dict where -> value
proc case_figures {block row} {
    set result {}
    foreach line [lrange [split [string trim [read_text tests/cases/datasheet_cut_${block}_values.csv]] \n] 1 end] {
        lassign [::csv::split $line] name where value
        if {$name eq $row} { dict set result $where $value }
    }
    if {[dict size $result] == 0} { error "no $row in the case file" }
    return $result
}

# ------------------------------------------------------------------------------
# Cells against the values
# ------------------------------------------------------------------------------

test datasheet_min {the minimum of phase_margin is the least figure of its row} -body {
    set row [table_row [datasheet] "4.1 Specification Rows" phase_margin]
    set least [tcl::mathfunc::min {*}[dict values [case_figures ldo phase_margin]]]
    list [dict get $row Min] [expr {[dict get $row Min] eq [format %.5g $least]}]
} -result {60.708 1}

test datasheet_max {the maximum of undershoot is the greatest figure of its row} -body {
    set row [table_row [datasheet] "4.1 Specification Rows" undershoot]
    set greatest [tcl::mathfunc::max {*}[dict values [case_figures ldo undershoot]]]
    list [dict get $row Max] [expr {[dict get $row Max] eq [format %.5g $greatest]}] [dict get $row "Worst at"]
} -result {135.4 1 {ff_hot_rchigh, 1.8 V, 50 pF}}

test datasheet_typical {the typical line regulation is its figure at tt} -body {
    set row [table_row [datasheet] "4.1 Specification Rows" line_regulation]
    set typical [dict get [case_figures ldo line_regulation] "tt iload=100u"]
    list [dict get $row Typ] [expr {[dict get $row Typ] eq [format %.5g $typical]}]
} -result {0.081333 1}

test datasheet_status {missed and stretch rows are marked as the run's table marks them} -body {
    set text [datasheet]
    lmap name {quiescent psrr_10k settling} {
        dict get [table_row $text "4.1 Specification Rows" $name] Status
    }
} -result {missed {missed (stretch)} {met (stretch)}}

test datasheet_amplifier {the amplifier's project row is held on the schematic} -body {
    dict get [table_row [datasheet] "6.2 Project Rows" starts] Status
} -result {met on the schematic}

test datasheet_monte_carlo {the mismatch table gives the mean of the three samples at 1 uA} -body {
    set values {}
    dict for {where value} [case_figures ldo vout_mismatch] {
        if {[string match "tt iload=1u vdd=1.8 sample *" $where]} { lappend values $value }
    }
    set row [table_row [datasheet] "4.4 VOUT over Mismatch" "VIN 1.8 V; load 1 uA"]
    list [dict get $row Samples] [expr {[dict get $row "Mean (V)"] eq [format %.5g [expr {[tcl::mathop::+ {*}$values] / 3.0}]]}]
} -result {3 1}

test datasheet_heading {the first line names the generator and the commit, and the plots are said to be left out} -body {
    set text [datasheet]
    list [string match ".. Generated by rimtune datasheet *commit abc1234*" [lindex [split $text \n] 0]] \
        [regexp {written from the tables alone} $text]
} -result {1 1}

test datasheet_conditions {the at keys of the co-simulation rows are put in words} -body {
    list [::rimtune::datasheet::conditions {figure system.edges_held corners {tt ss_cold}
            at {load_step {1} tevent {3.2m} tstop {3.8m}}} VIN] \
        [::rimtune::datasheet::conditions {figure system.dead_faulted at {rm {600k} tstop {5.6m}}} VIN]
} -result {{with load step; event at 3.2 ms; transient to 3.8 ms; at tt, ss_cold} {crystal Rm 600 kOhm; transient to 5.6 ms}}

test datasheet_unknown_key {an at key without words fails} -body {
    ::rimtune::datasheet::conditions {figure dc.vout_v at {vbias {0.5}}} VIN
} -returnCodes error -result {datasheet: the at key vbias has no words in the datasheet}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test datasheet_row_removed {a values file without a row of the LDO fails on that row} -body {
    datasheet -ldo [run_folder ldo startup_peak]
} -returnCodes error -match glob -result {datasheet: row startup_peak has no figure in *values.csv}

test datasheet_pierce_row_removed {a values file without a project row of the amplifier fails on that row} -body {
    datasheet -pierce [run_folder pierce gain_margin_mismatch]
} -returnCodes error -match glob -result {datasheet: row gain_margin_mismatch has no figure in *values.csv}

test datasheet_point_removed {a row with a point missing at a corner fails} -body {
    set folder [run_folder ldo]
    set path [file join $folder spec values.csv]
    set text [read_text $path]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^vout,ss_cold iload=1u vdd=3\.3,.*\n} $text ""]
    close $handle
    datasheet -ldo $folder
} -returnCodes error -match glob -result {datasheet: row vout has 1 of its 2 figures at ss_cold in */spec/values.csv}

test datasheet_unknown_pending {a pending row of an unknown kind fails} -body {
    set pending [makeFile "rimtune:trimming  trim of VREF not built yet" pending]
    datasheet -pending $pending
} -returnCodes error -result {datasheet: pending row rimtune:trimming is of no kind that the datasheet knows, so it cannot say whether it concerns the blocks}

test datasheet_open_items {the open items name each row and leave out the datasheet and the family} -body {
    set text [datasheet]
    list [regexp {``rimtune:crossings:ff_cold_rclow/vout_mismatch``} $text] \
        [regexp {2 figures of the loop model} $text] [regexp {``rimtune:datasheet``} $text] \
        [regexp {members of the specification family \(1 row\)} $text]
} -result {1 1 0 1}

cleanupTests
