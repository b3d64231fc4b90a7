# ==============================================================================
# crossings.tcl  Corner crossings report of the LDO
# ==============================================================================

namespace eval ::rimtune::crossings {
    variable crossings {
        sf_cold        "sf, -40 C"
        sf_hot         "sf, 125 C"
        fs_cold        "fs, -40 C"
        fs_hot         "fs, 125 C"
        ss_cold_rchigh "ss, -40 C, high passives"
        ss_hot_rchigh  "ss, 125 C, high passives"
        ff_cold_rclow  "ff, -40 C, low passives"
        ff_hot_rclow   "ff, 125 C, low passives"
    }
    variable benches {dc loop step}
}

# ------------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------------

# One row line of signoff sim: a dict of name, status (met, missed or
# unmeasured) and, for a judged row, worst, unit, limit, where, count,
# least, greatest and outside; for an unmeasured one, failed, runs, where
# and reason, of its first run without a value.
proc ::rimtune::crossings::row_line {line} {
    if {![regexp {^row (\w+), (met|missed|not measured)(?: on the schematic)?: (.*)$} $line -> name status rest]} {
        error "crossings: unreadable row line '$line'"
    }
    if {$status eq "not measured"} {
        if {![regexp {^(\d+) of (\d+) runs gave no value: at ([^,]*), (.*)$} $rest -> failed runs where reason]} {
            error "crossings: unreadable row line '$line'"
        }
        return [dict create name $name status unmeasured failed $failed runs $runs where $where reason $reason]
    }
    set number {[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # A row of one value prints no count.
    if {![regexp "^($number)(?: (\\S+))? \\((\[^)\]*)\\) at (\[^;\]*)(?:; (\\d+) values from ($number) to ($number)(?:, (\\d+) outside)?)?\$" \
            $rest -> worst unit limit where count least greatest outside]} {
        error "crossings: unreadable row line '$line'"
    }
    if {$count eq ""} {
        lassign [list 1 $worst $worst [expr {$status eq "missed"}]] count least greatest outside
    }
    if {$outside eq ""} {
        set outside 0
    }
    if {($status eq "met") != ($outside == 0)} {
        error "crossings: row line '$line' is $status with $outside values outside"
    }
    return [dict create name $name status $status worst $worst unit $unit limit $limit where $where \
        count $count least $least greatest $greatest outside $outside]
}

# Rows of one run's output, in their order. The run must have ended with
# signoff's closing line and its exit status, 0 when every row was met and
# 1 when one was not.
proc ::rimtune::crossings::read_run {path} {
    if {![file readable $path]} {
        error "crossings: $path is missing"
    }
    set lines [split [string trimright [::rimtune::predict::read_text $path]] \n]
    if {![regexp {^exit (\d+)$} [lindex $lines end] -> status]} {
        error "crossings: $path does not end with the exit status of signoff sim"
    }
    if {![string match "Not a sign-off.*" [lindex $lines end-1]]} {
        error "crossings: signoff sim did not finish in $path (exit $status)"
    }
    set rows {}
    set missed 0
    foreach line $lines {
        if {[string match "row *" $line]} {
            set row [row_line $line]
            lappend rows $row
            if {[dict get $row status] ne "met"} {
                set missed 1
            }
        }
    }
    if {[llength $rows] == 0} {
        error "crossings: no row in $path"
    }
    if {$status != $missed} {
        error "crossings: $path exits $status but [expr {$missed ? "misses" : "meets"}] its rows"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Worst figures
# ------------------------------------------------------------------------------

# Worst of a list of {crossing value} pairs: the least where sense is min,
# the greatest where it is max
proc ::rimtune::crossings::worst {pairs sense} {
    if {$sense ni {min max}} {
        error "crossings: sense '$sense' is not min or max"
    }
    set worst {}
    foreach pair $pairs {
        lassign $pair where value
        if {![string is double -strict $value]} {
            error "crossings: figure '$value' at $where is no number"
        }
        if {$worst eq "" || ($sense eq "min" && $value < [lindex $worst 1])
                || ($sense eq "max" && $value > [lindex $worst 1])} {
            set worst [list $where $value]
        }
    }
    if {$worst eq ""} {
        error "crossings: no figure to judge"
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

proc ::rimtune::crossings::key {corner row} {
    return "rimtune:crossings:$corner/$row"
}

# Errors of the check: a row missed or unmeasured at a crossing that
# signoff/pending does not list, and a listed row that was met or not run.
proc ::rimtune::crossings::compare {results listed} {
    set errors {}
    set judged {}
    dict for {corner rows} $results {
        foreach row $rows {
            set key [key $corner [dict get $row name]]
            lappend judged $key
            if {[dict get $row status] ne "met" && ![dict exists $listed $key]} {
                lappend errors "unlisted miss: $key ([describe $row])"
            }
            if {[dict get $row status] eq "met" && [dict exists $listed $key]} {
                lappend errors "listed but met: $key"
            }
        }
    }
    dict for {key reason} $listed {
        if {$key ni $judged} {
            lappend errors "listed but not judged: $key"
        }
    }
    return $errors
}

proc ::rimtune::crossings::describe {row} {
    if {[dict get $row status] eq "unmeasured"} {
        return "[dict get $row failed] of [dict get $row runs] runs gave no value, first at [dict get $row where]"
    }
    set text "[dict get $row worst] [dict get $row unit] at [dict get $row where]"
    if {[dict get $row outside] > 0} {
        append text ", [dict get $row outside] of [dict get $row count] outside"
    }
    return [string map {"  " " "} $text]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::rimtune::crossings::report {results commit command} {
    variable crossings
    set lines [list \
        ".. Generated by rimtune crossings (rimtune/crossings.tcl) from the runs of make crossings; edit those, not this file." \
        "" \
        "=============================" \
        "LDO Corner Crossings" \
        "=============================" \
        "" \
        "1 Crossings" \
        "-----------" \
        "" \
        "The locked corners set the transistors and the passives together. The" \
        "crossings below set the two transistor types against each other and the" \
        "passives against the transistors, each at the VIN, load and capacitor" \
        "points of its rows. The extracted cell of commit $commit was run" \
        "with the dc, loop and step benches at each crossing, and the dc bench over" \
        "the 40 fixed-seed mismatch samples of the vout_mismatch row, by" \
        "``$command`` (configuration signoff/crossings.toml, which adds the" \
        "crossings to the locked corners)." \
        ""]
    set rows {}
    dict for {corner label} $crossings {
        lappend rows [list $corner $label]
    }
    lappend lines {*}[::rimtune::predict::table "The eight crossings are listed below." {Corner Setting} $rows]

    lappend lines "2 Worst figure of each row" "--------------------------" ""
    lappend lines "Status is met, missed, or unmeasured where a run gave no value. A row" \
        "that is not met stands on signoff/pending with its reason." ""
    set rows {}
    dict for {corner judged} $results {
        foreach row $judged {
            if {[dict get $row status] eq "unmeasured"} {
                lappend rows [list $corner [dict get $row name] "none" "" \
                    "[dict get $row failed] of [dict get $row runs] runs, first [dict get $row where]" unmeasured]
            } else {
                lappend rows [list $corner [dict get $row name] [dict get $row worst] [dict get $row unit] \
                    [dict get $row where] [dict get $row status]]
            }
        }
    }
    set caption "Each row's worst figure at each crossing, as signoff sim printed it, is listed below."
    lappend lines {*}[::rimtune::predict::table $caption {Corner Row Worst Unit Where Status} $rows]

    lappend lines "3 Worst over the crossings" "--------------------------" ""
    set rows {}
    foreach {name sense field} {phase_margin min worst undershoot max worst vout min least} {
        set pairs {}
        dict for {corner judged} $results {
            foreach row $judged {
                if {[dict get $row name] eq $name && [dict get $row status] ne "unmeasured"} {
                    set where [expr {$field eq "worst" ? "$corner [dict get $row where]" : $corner}]
                    lappend pairs [list $where [dict get $row $field]]
                }
            }
        }
        if {[llength $pairs] == 0} {
            error "crossings: no figure of $name at any crossing"
        }
        lassign [worst $pairs $sense] where value
        lappend rows [list $name $value [lindex $where 0] [join [lrange $where 1 end]]]
    }
    lappend lines {*}[::rimtune::predict::table \
        "The least phase margin, the greatest undershoot and the lowest VOUT over the eight crossings are listed below.\
        The lowest VOUT is the least of the row's values, whose point signoff sim does not print." \
        {Row Worst Corner Point} $rows]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc ::rimtune::crossings::run {args} {
    variable crossings
    variable benches
    array set option {-folder build/crossings -out doc/crossings.rst -commit "" -pending signoff/pending
                      -command "make crossings"}
    array set option $args
    if {$option(-commit) eq ""} {
        error "crossings: -commit names the commit of the runs"
    }
    set results {}
    foreach corner [dict keys $crossings] {
        set rows {}
        foreach bench $benches {
            lappend rows {*}[read_run [file join $option(-folder) ${corner}_$bench.txt]]
        }
        dict set results $corner $rows
    }
    set text [report $results $option(-commit) $option(-command)]
    set handle [open $option(-out) w]
    puts $handle $text
    close $handle
    puts "crossings: wrote $option(-out)"

    set errors [compare $results [::rimtune::predict::listed $option(-pending) rimtune:crossings:]]
    return [::rimtune::predict::verdict crossings $errors $option(-pending)]
}
