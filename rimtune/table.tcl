# ==============================================================================
# table.tcl  Per-corner regulation table from a sign-off run
# ==============================================================================

package require csv

namespace eval ::rimtune::table {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corners of the table, in its order
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot ss_cold_rclow ff_hot_rchigh sf_cold}

    # columns: row of values.csv, heading, unit
    variable columns {
        line_regulation  "Line regulation"  mV/V
        load_regulation  "Load regulation"  mV
        undershoot       "Undershoot"       mV
        settling_rise    "Settling, rise"   us
        overshoot        "Overshoot"        mV
        settling_fall    "Settling, fall"   us
    }
}

# ------------------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------------------

# values.csv into a dict row -> corner -> list of {where value netlist}
proc ::rimtune::table::read_values {path} {
    variable corners
    variable columns
    if {![file readable $path]} {
        error "table: cannot read values file '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2 || [lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "table: '$path' has no header row,where,value,unit,netlist"
    }
    set names {}
    foreach {row title unit} $columns {
        lappend names $row
    }

    set values {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "table: line $number of '$path' has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        if {![::rimtune::ngspice::number $value]} {
            error "table: line $number of '$path' holds '$value' for $row, not a number"
        }
        if {$netlist ne "layout"} {
            error "table: line $number of '$path' is from the $netlist netlist, not the extracted layout"
        }
        if {![regexp {^(\S+)} $where -> corner]} {
            error "table: line $number of '$path' names no corner for $row"
        }

        # points of the table's own rows
        if {$row in $names} {
            if {[dict exists $seen $row $where]} {
                error "table: line $number of '$path' repeats $row at '$where' (line [dict get $seen $row $where])"
            }
            dict set seen $row $where $number
            if {$corner ni $corners} {
                error "table: line $number of '$path' holds $row at corner '$corner', which the table does not have"
            }
        }

        set entries {}
        if {[dict exists $values $row $corner]} {
            set entries [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $entries end [list $where $value $netlist]]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Points of each row
# ------------------------------------------------------------------------------

# Points at each corner of every [[spec]] row of a sign-off configuration and
# the files it includes: the product of the lengths of the row's at lists.
# Included paths are taken from the project folder, as signoff does.
proc ::rimtune::table::grid {config} {
    variable root
    set counts {}
    set files [list $config]
    while {[llength $files] > 0} {
        set path  [lindex $files 0]
        set files [lrange $files 1 end]
        if {![file readable $path]} {
            error "table: cannot read configuration '$path'"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle

        # entries: name, points and line of each [[spec]] table
        set entries {}
        set section ""
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                set section other
                if {$line eq "\[\[spec\]\]"} {
                    set section spec
                    lappend entries [dict create name "" points 1 samples 0 line $number]
                }
                continue
            }
            if {$section eq "" && [regexp {^include\s*=\s*(.*)$} $line -> included]} {
                foreach {-> file} [regexp -all -inline {"([^"]*)"} $included] {
                    lappend files [file join $root $file]
                }
                continue
            }
            if {$section ne "spec"} {
                continue
            }
            set entry [lindex $entries end]
            if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
                dict set entry name $name
            } elseif {[regexp {^samples\s*=} $line]} {
                dict set entry samples 1
            } elseif {[regexp {^at\s*=} $line]} {
                if {![regexp {^at\s*=\s*\{(.*)\}$} $line -> body] || [catch {at_points $body} points]} {
                    error "table: line $number of '$path' holds an at table that cannot be read"
                }
                dict set entry points $points
            }
            lset entries end $entry
        }

        foreach entry $entries {
            set name [dict get $entry name]
            if {$name eq ""} {
                error "table: the \[\[spec\]\] entry at line [dict get $entry line] of '$path' has no name"
            }
            if {[dict exists $counts $name]} {
                error "table: row $name is given twice, the second time in '$path'"
            }
            dict set counts $name [expr {[dict get $entry samples] ? "samples" : [dict get $entry points]}]
        }
    }
    return $counts
}

# number of points of the body of an inline at table
proc ::rimtune::table::at_points {body} {
    set points 1
    set rest [string trim $body]
    while {$rest ne ""} {
        if {![regexp {^(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,\s\[\]]+)\s*(?:,\s*|$)(.*)$} $rest -> key value rest]} {
            error "garbled at table"
        }
        set count 1
        if {[string index $value 0] eq "\["} {
            set items [split [string range $value 1 end-1] ,]
            if {[llength $items] > 1 && [string trim [lindex $items end]] eq ""} {
                set items [lrange $items 0 end-1]
            }
            foreach item $items {
                if {![regexp {^\s*("[^"]*"|'[^']*'|[-+\w.]+)\s*$} $item]} {
                    error "garbled list in at table"
                }
            }
            set count [llength $items]
        }
        if {$count == 0} {
            error "empty list in at table"
        }
        set points [expr {$points * $count}]
    }
    return $points
}

# every row of the table has exactly its grid's points at every corner
proc ::rimtune::table::check_points {values counts config} {
    variable corners
    variable columns
    foreach {row title unit} $columns {
        if {![dict exists $counts $row]} {
            error "table: '$config' has no row $row"
        }
        set wanted [dict get $counts $row]
        if {$wanted eq "samples"} {
            error "table: row $row of '$config' is drawn from samples, which the table does not take"
        }
        foreach corner $corners {
            if {![dict exists $values $row $corner]} {
                error "table: no $row figure at $corner"
            }
            set found [llength [dict get $values $row $corner]]
            if {$found != $wanted} {
                error "table: $row at $corner has $found points, where '$config' gives $wanted"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# greatest value of a row at one corner, and where it occurs
proc ::rimtune::table::worst {values row corner} {
    if {![dict exists $values $row $corner]} {
        error "table: no $row figure at $corner"
    }
    set best {}
    foreach entry [dict get $values $row $corner] {
        lassign $entry where value
        if {![::rimtune::ngspice::number $value]} {
            error "table: $row at '$where' is '$value', not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $where $value]
        }
    }
    return $best
}

proc ::rimtune::table::write {values_path output commit {config ""}} {
    variable corners
    variable columns
    variable root
    if {$config eq ""} {
        set config [file join $root signoff ldo.toml]
    }
    set values [read_values $values_path]
    check_points $values [grid $config] $config

    set width 16
    set rule "[string repeat = 14]  [join [lrepeat 6 [string repeat = $width]] {  }]"
    set lines [list \
        ".. Generated by rimtune table from $values_path of the sign-off run of commit $commit; do not edit." \
        "" \
        "=========================" \
        "Per-corner Regulation" \
        "=========================" \
        "" \
        "1 Design" \
        "========" \
        "" \
        "The table gives the regulation of the extracted LDO at each corner of its" \
        "specification, in the form of the per-corner table of \"Characteristic" \
        "Analysis of LDO Regulator According to Process Variation\" (Section III," \
        "Table 1). Each figure is the greatest over the VIN, load capacitance and" \
        "load points of its row, from the sign-off run of commit $commit." \
        "" \
        "2 Figures" \
        "=========" \
        "" \
        "The figures at each corner are listed below." \
        "" \
        $rule]
    set heading [format %-14s Corner]
    set units [format %-14s ""]
    foreach {row title unit} $columns {
        append heading "  [format %-${width}s $title]"
        append units "  [format %-${width}s $unit]"
    }
    lappend lines [string trimright $heading] [string trimright $units] $rule
    foreach corner $corners {
        set line [format %-14s $corner]
        foreach {row title unit} $columns {
            lassign [worst $values $row $corner] where value
            append line "  [format %-${width}s [format %.2f $value]]"
        }
        lappend lines [string trimright $line]
    }
    lappend lines $rule ""
    set handle [open $output w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}
