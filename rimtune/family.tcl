# ==============================================================================
# family.tcl  Sizing and judgement of a family of specifications
# ==============================================================================

namespace eval ::rimtune::family {
    variable corners {tt ss_cold ff_hot}
    variable benches {dc loop step}
    variable rows    {vout quiescent load_regulation phase_margin undershoot}

    # figures that each bench must print
    variable figures {
        dc   {vout_v iq_ua}
        loop {pm_deg}
        step {undershoot_mv}
    }

    # VOUT window, a fraction of the member's vout either side
    variable window 0.03

    # load regulation limit of the locked table, mV
    variable regulation_limit 10

    variable formats {
        vout             "%.4f V"
        quiescent        "%.3f uA"
        load_regulation  "%.2f mV"
        phase_margin     "%.2f deg"
        undershoot       "%.1f mV"
    }

    # sized values of the report: key, device, parameter (count for a bank,
    # optional for one that the sizing may leave out)
    variable devices {
        MP_W   XMP   w
        MP_NF  XMP   nf
        RC_L   XRC   l
        CC_N   XCC   count
        CD_N   XCD   count
        CO_N   XCO   optional
        RB_L   XRB   l
        RD_L   XR1   l
        MA_W   XMA   w
        MT_W   XMT   w
        MK8_NF XMK8  nf
    }
}

# ------------------------------------------------------------------------------
# Members
# ------------------------------------------------------------------------------

# The glob leaves out the case files of the report's own tests, which share
# the family_ prefix.
proc ::rimtune::family::default_members {root} {
    set result [list [file join $root specs sensor_node.tcl]]
    foreach path [lsort [glob -nocomplain -directory [file join $root tests cases] family_*.tcl]] {
        if {![string match family_report_* [file tail $path]]} {
            lappend result $path
        }
    }
    return $result
}

proc ::rimtune::family::member_name {path} {
    set root [file rootname [file tail $path]]
    if {[string match family_* $root]} {
        set root [string range $root 7 end]
    }
    if {![regexp {^[A-Za-z0-9_]+$} $root]} {
        error "family: '$path' gives no member name"
    }
    return $root
}

# path under the project folder, as the configurations give it
proc ::rimtune::family::relative {path root} {
    set path [file normalize $path]
    set prefix "[file normalize $root]/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

proc ::rimtune::family::spice_value {value} {
    if {$value == 0} {
        return 0
    }
    foreach {suffix scale} {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * 0.999999} {
            return [format %.6g [expr {$value / $scale}]]$suffix
        }
    }
    return [format %.6g $value]
}

proc ::rimtune::family::spice_number {text} {
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "family: '$text' is no number"
    }
    scan $mantissa %g number
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc ::rimtune::family::toml_number {value} {
    return [format %.10g $value]
}

# A limit scaled from the spec's units is rounded, so that 6e-6 A reads as
# exactly 6 uA and a figure of exactly the limit still meets it.
proc ::rimtune::family::scaled {value factor} {
    return [expr {double([format %.12g [expr {$value * $factor}]])}]
}

proc ::rimtune::family::unique {values} {
    set result {}
    foreach value $values {
        set found 0
        foreach kept $result {
            if {abs($kept - $value) <= 1e-9 * max(abs($kept), abs($value))} {
                set found 1
            }
        }
        if {!$found} {
            lappend result $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

# sweep of each bench: parameter name and values, in the order of the --at options
proc ::rimtune::family::sweep {spec bench} {
    set vins [unique [list [dict get $spec vin_min] [dict get $spec vin_max]]]
    set cloads [unique [list [dict get $spec cload_min] [dict get $spec cload_max]]]
    set imin [dict get $spec iload_min]
    set imax [dict get $spec iload_max]
    switch -- $bench {
        dc   { return [list vdd $vins iload [unique [list 0 $imin $imax]]] }
        loop { return [list vdd $vins iload [unique [list $imin [expr {$imax / 10.0}] $imax]] cload $cloads] }
        step { return [list vdd $vins cload $cloads] }
    }
    error "family: no sweep for bench $bench"
}

proc ::rimtune::family::at_options {spec bench} {
    set result {}
    foreach {name values} [sweep $spec $bench] {
        lappend result --at "$name=[join [lmap value $values {spice_value $value}] ,]"
    }
    return $result
}

# every point of a bench: dicts of corner and parameter values
proc ::rimtune::family::points {spec bench} {
    variable corners
    set result {}
    foreach corner $corners {
        set partial [list [dict create corner $corner]]
        foreach {name values} [sweep $spec $bench] {
            set grown {}
            foreach point $partial {
                foreach value $values {
                    lappend grown [dict replace $point $name $value]
                }
            }
            set partial $grown
        }
        lappend result {*}$partial
    }
    return $result
}

# The key matches a point by value, since signoff writes 0 as 0.0 in its
# lines and folder names.
proc ::rimtune::family::key {point} {
    set words [list [dict get $point corner]]
    foreach name [lsort [dict keys $point]] {
        if {$name ne "corner"} {
            lappend words "$name=[format %.6g [dict get $point $name]]"
        }
    }
    return [join $words]
}

proc ::rimtune::family::quantity {value unit} {
    if {$value == 0} {
        return [dict get {A "0 uA" F "0 pF"} $unit]
    }
    set text [spice_value $value]
    if {[regexp {^([-+.0-9e]+)([a-z]?)$} $text -> number prefix]} {
        return "$number $prefix$unit"
    }
    return "$text $unit"
}

proc ::rimtune::family::place {point} {
    set words [list [dict get $point corner]]
    if {[dict exists $point vdd]} {
        lappend words "VIN [format %g [dict get $point vdd]] V"
    }
    if {[dict exists $point iload]} {
        lappend words [quantity [dict get $point iload] A]
    }
    if {[dict exists $point cload]} {
        lappend words [quantity [dict get $point cload] F]
    }
    return [join $words ", "]
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

# [[corner]] tables of a limits file: name -> list of key and raw value
proc ::rimtune::family::read_corners {path} {
    if {![file readable $path]} {
        error "family: cannot read limits file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    set current {}
    set inside 0
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {![dict exists $current name]} {
                    error "family: a corner of $path has no name"
                }
                set name [string trim [dict get $current name] \"]
                if {[dict exists $result $name]} {
                    error "family: $path gives corner $name twice"
                }
                dict set result $name $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*("[^"]*"|[^#\s]+|\{[^\}]*\})\s*(#.*)?$} $line -> key value]} {
            error "family: line $number of $path cannot be read in its corner: '$line'"
        }
        dict set current $key $value
    }
    return $result
}

# entries of the family's corners in a limits file, which must hold each
proc ::rimtune::family::corner_entries {limits} {
    variable corners
    set found [read_corners $limits]
    set result {}
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            error "family: $limits has no corner $corner"
        }
        if {[dict exists $found $corner params]} {
            error "family: corner $corner of $limits holds params of its own"
        }
        dict set result $corner [dict get $found $corner]
    }
    return $result
}

# text of a member's sign-off configuration, paths from the project folder
proc ::rimtune::family::config_text {spec source cell limits} {
    variable corners
    variable benches
    set found [corner_entries $limits]
    set params [format {{vout = %s, vref = %s, ilight = "%s", iheavy = "%s"}} \
        [toml_number [dict get $spec vout]] [toml_number [dict get $spec vref]] \
        [spice_value [dict get $spec iload_min]] [spice_value [dict get $spec iload_max]]]
    set lines [list \
        "# Generated by bin/rimtune family from $source and the corners of $limits; do not edit." \
        "" \
        "kind = \"analog\"" \
        "kit  = \"sky130\""]
    foreach corner $corners {
        set entries [dict get $found $corner]
        dict set entries vdd [toml_number [dict get $spec vin_min]]
        dict set entries params $params
        set width [tcl::mathfunc::max {*}[lmap name [dict keys $entries] {string length $name}]]
        lappend lines "" "\[\[corner\]\]"
        dict for {name value} $entries {
            lappend lines "[format %-*s $width $name] = $value"
        }
    }
    lappend lines "" "\[\[cell\]\]" \
        "name      = \"ldo\"" \
        "schematic = \"$cell\""
    foreach bench $benches {
        lappend lines "" "\[\[bench\]\]" \
            "name = \"$bench\"" \
            "deck = \"benches/ldo_$bench.sp\""
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# figures of one run log, refused when missing, garbled or ambiguous
proc ::rimtune::family::read_log {path names} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach name $names {
        set values {}
        foreach line $lines {
            if {![regexp "^\\s*$name\\s*=" $line]} {
                continue
            }
            if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                    || ![::rimtune::ngspice::number $value]} {
                error "unparsed $name line '[string trim $line]' in $path"
            }
            lappend values $value
        }
        if {[llength $values] == 0} {
            error "no $name in $path"
        }
        # a measure and an echo of the same figure differ in their digits only
        set first [lindex $values 0]
        foreach value $values {
            if {abs($value - $first) > 1e-4 * max(abs($value), abs($first))} {
                error "$name printed as $first and as $value in $path"
            }
        }
        dict set result $name [lindex $values 0]
    }
    return $result
}

# signoff sim lines of one bench: key -> ok, or the reason of a failed run
proc ::rimtune::family::read_sim {text bench} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$} $line -> name corner parameters outcome]
                || $name ne $bench} {
            continue
        }
        set point [dict create corner $corner]
        foreach word $parameters {
            lassign [split $word =] parameter value
            dict set point $parameter [spice_number $value]
        }
        if {[regexp {^\w+=\S+(?:, \w+=\S+)*$} $outcome]} {
            dict set result [key $point] ok
        } else {
            dict set result [key $point] $outcome
        }
    }
    return $result
}

# point of a run folder name such as ss_cold_iload_0.0_vdd_3.3
proc ::rimtune::family::folder_point {name} {
    variable corners
    foreach corner [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $corners] {
        if {[string first ${corner}_ $name] != 0} {
            continue
        }
        set words [split [string range $name [string length ${corner}_] end] _]
        if {[llength $words] % 2} {
            break
        }
        set point [dict create corner $corner]
        foreach {parameter value} $words {
            dict set point $parameter [spice_number $value]
        }
        return $point
    }
    error "family: run folder '$name' names no corner and parameters"
}

# Result of every point of one bench: key -> {point POINT figures DICT} or
# {point POINT failure TEXT}
proc ::rimtune::family::collect {spec bench output folder} {
    variable figures
    set statuses [read_sim $output $bench]
    set found {}
    foreach directory [glob -nocomplain -type d -directory [file join $folder spec $bench] *] {
        if {![catch {folder_point [file tail $directory]} point]} {
            dict set found [key $point] $directory
        }
    }
    set result {}
    foreach point [points $spec $bench] {
        set key [key $point]
        if {![dict exists $statuses $key]} {
            dict set result $key [dict create point $point failure "signoff sim printed no line for this run"]
        } elseif {[dict get $statuses $key] ne "ok"} {
            dict set result $key [dict create point $point failure "run failed: [dict get $statuses $key]"]
        } elseif {![dict exists $found $key]} {
            dict set result $key [dict create point $point failure "no run folder"]
        } elseif {[catch {read_log [file join [dict get $found $key] run.log] [dict get $figures $bench]} values]} {
            dict set result $key [dict create point $point failure $values]
        } else {
            dict set result $key [dict create point $point figures $values]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# low and high bound of a row, in the bench's unit; "" where there is none
proc ::rimtune::family::limits {row spec} {
    variable window
    variable regulation_limit
    switch -- $row {
        vout            { return [list [scaled [dict get $spec vout] [expr {1 - $window}]] \
                                       [scaled [dict get $spec vout] [expr {1 + $window}]]] }
        quiescent       { return [list "" [scaled [dict get $spec iq_max] 1e6]] }
        load_regulation { return [list "" [scaled $regulation_limit 1]] }
        phase_margin    { return [list [scaled [dict get $spec pm_min] 1] ""] }
        undershoot      { return [list "" [scaled [dict get $spec undershoot_max] 1e3]] }
    }
    error "family: no row $row"
}

proc ::rimtune::family::limit_text {row spec} {
    lassign [limits $row $spec] low high
    set unit [lindex [dict get $::rimtune::family::formats $row] 1]
    if {$low ne "" && $high ne ""} {
        return "[format %g $low] $unit to [format %g $high] $unit"
    }
    if {$low ne ""} {
        return "at least [format %g $low] $unit"
    }
    return "at most [format %g $high] $unit"
}

proc ::rimtune::family::met {row spec value} {
    lassign [limits $row $spec] low high
    expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}
}

# Worst of a list of {value where}: the greatest for a row with a high
# bound only, the least for a low bound only, and the farthest from the
# window's middle for both; the first of equal ones.
proc ::rimtune::family::worst {row spec samples} {
    if {[llength $samples] == 0} {
        error "family: no figure for row $row"
    }
    lassign [limits $row $spec] low high
    set best {}
    foreach sample $samples {
        set value [lindex $sample 0]
        if {$low ne "" && $high ne ""} {
            set badness [expr {abs($value - ($low + $high) / 2.0)}]
        } elseif {$low ne ""} {
            set badness [expr {-$value}]
        } else {
            set badness $value
        }
        if {$best eq "" || $badness > [lindex $best 0]} {
            set best [list $badness $sample]
        }
    }
    return [lindex $best 1]
}

# Samples and failures of a row from the bench results: {samples failures},
# each sample {value where}, each failure {where reason}.
proc ::rimtune::family::row_samples {row spec results} {
    set samples {}
    set failures {}
    set figure_of [list apply {{results bench point name} {
        set key [::rimtune::family::key $point]
        if {![dict exists $results $bench $key]} {
            return [list "" "not run"]
        }
        set entry [dict get $results $bench $key]
        if {[dict exists $entry failure]} {
            return [list "" [dict get $entry failure]]
        }
        return [list [dict get $entry figures $name] ""]
    }} $results]
    set imin [dict get $spec iload_min]
    set imax [dict get $spec iload_max]
    switch -- $row {
        vout - quiescent {
            set loads [expr {$row eq "vout" ? [unique [list $imin $imax]] : {0}}]
            set name [expr {$row eq "vout" ? "vout_v" : "iq_ua"}]
            foreach point [points $spec dc] {
                if {[lsearch -real $loads [dict get $point iload]] < 0} continue
                lassign [{*}$figure_of dc $point $name] value reason
                if {$reason ne ""} {
                    lappend failures [list [place $point] $reason]
                } else {
                    lappend samples [list $value [place $point]]
                }
            }
        }
        load_regulation {
            foreach point [points $spec dc] {
                if {[dict get $point iload] != $imin} continue
                set heavy [dict replace $point iload $imax]
                lassign [{*}$figure_of dc $point vout_v] light light_reason
                lassign [{*}$figure_of dc $heavy vout_v] loaded heavy_reason
                set where [place [dict remove $point iload]]
                if {$light_reason ne ""} {
                    lappend failures [list [place $point] $light_reason]
                } elseif {$heavy_reason ne ""} {
                    lappend failures [list [place $heavy] $heavy_reason]
                } else {
                    lappend samples [list [expr {abs($light - $loaded) * 1e3}] $where]
                }
            }
        }
        phase_margin - undershoot {
            set bench [expr {$row eq "phase_margin" ? "loop" : "step"}]
            set name [expr {$row eq "phase_margin" ? "pm_deg" : "undershoot_mv"}]
            foreach point [points $spec $bench] {
                lassign [{*}$figure_of $bench $point $name] value reason
                if {$reason ne ""} {
                    lappend failures [list [place $point] $reason]
                } else {
                    lappend samples [list $value [place $point]]
                }
            }
        }
        default {
            error "family: no row $row"
        }
    }
    return [list $samples $failures]
}

# Judgement of one row: a dict of row, limit, figure, where, status (met,
# missed or no figure) and the reason of its pending row.
proc ::rimtune::family::judge_row {row spec samples failures} {
    variable formats
    set limit [limit_text $row $spec]
    if {[llength $failures] > 0} {
        lassign [lindex $failures 0] where reason
        set more [expr {[llength $failures] > 1 ? " and [expr {[llength $failures] - 1}] more points" : ""}]
        return [dict create row $row limit $limit figure "no figure" where "$where$more" status "no figure" \
            reason "no figure at $where ($reason)$more, against $limit"]
    }
    lassign [worst $row $spec $samples] value where
    set figure [format [dict get $formats $row] $value]
    set status [expr {[met $row $spec $value] ? "met" : "missed"}]
    return [dict create row $row limit $limit figure $figure where $where status $status value $value \
        reason "$row $figure at $where, against $limit"]
}

proc ::rimtune::family::judge_rows {spec results} {
    variable rows
    set result {}
    foreach row $rows {
        lassign [row_samples $row $spec $results] samples failures
        lappend result [judge_row $row $spec $samples $failures]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

proc ::rimtune::family::miss_key {name row} {
    return "rimtune:family:$name/$row"
}

proc ::rimtune::family::pending_row {key reason} {
    return [format "%-48s %s" $key $reason]
}

# rimtune:family rows of a pending file: key -> reason
proc ::rimtune::family::listed {path} {
    return [::rimtune::predict::listed $path rimtune:family:]
}

# Errors of the check. judged holds every key that was decided, misses
# the missed ones with their reasons, and names the members of this run;
# rows of other members are left to their own runs.
proc ::rimtune::family::compare {judged misses listed names} {
    set errors {}
    dict for {key reason} $misses {
        if {![dict exists $listed $key]} {
            lappend errors "unlisted miss: [pending_row $key $reason]"
        }
    }
    dict for {key reason} $listed {
        if {![regexp {^rimtune:family:(\w+)/} $key -> name] || $name ni $names} {
            continue
        }
        if {$key ni $judged} {
            lappend errors "listed but not judged: $key"
        } elseif {![dict exists $misses $key]} {
            lappend errors "listed but met: $key"
        }
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

proc ::rimtune::family::takes_jobs {help} {
    return [regexp -line {^\s*-jobs\s} $help]
}

proc ::rimtune::family::size_command {program spec cell work gmid jobs with_jobs} {
    set command [list $program size $spec -out $cell -work $work -gmid $gmid]
    if {$with_jobs} {
        lappend command -jobs $jobs
    }
    return $command
}

# message of a failed sizing: its last size: line
proc ::rimtune::family::size_message {text} {
    set message ""
    foreach line [split $text \n] {
        if {[string match size:* $line]} {
            set message [string trim $line]
        }
    }
    if {$message eq ""} {
        return "the sizing failed without a size: line"
    }
    return $message
}

# sized values of a netlist, refused when one is missing
proc ::rimtune::family::sizes {path} {
    variable devices
    if {![file readable $path]} {
        error "family: no sized netlist $path"
    }
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set options {}
    set counts {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {[string index $name 0] ne "X"} continue
        if {[regexp {^(X[A-Z]+)[0-9]+$} $name -> bank]} {
            dict incr counts $bank
        }
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> parameter value]} {
                dict set options $name [string tolower $parameter] $value
            }
        }
    }
    set result {}
    foreach {key device parameter} $devices {
        if {$parameter eq "optional"} {
            dict set result $key [expr {[dict exists $counts $device] ? [dict get $counts $device] : 0}]
        } elseif {$parameter eq "count"} {
            if {![dict exists $counts $device]} {
                error "family: $path has no $device bank"
            }
            dict set result $key [dict get $counts $device]
        } elseif {![dict exists $options $device $parameter]} {
            error "family: $path gives no $parameter of $device"
        } else {
            dict set result $key [dict get $options $device $parameter]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# A table with every cell filled; an empty one fails the writer. The table
# itself is the prediction report's.
proc ::rimtune::family::table {caption header rows} {
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "family: a row of the table '$caption' holds [llength $row] cells, not [llength $header]"
        }
        foreach cell $row column $header {
            if {[string trim $cell] eq ""} {
                error "family: a cell under '$column' of the table '$caption' is empty"
            }
        }
    }
    return [::rimtune::predict::table $caption $header $rows]
}

proc ::rimtune::family::field {record args} {
    if {![dict exists $record {*}$args] || [string trim [dict get $record {*}$args]] eq ""} {
        error "family: the report has no value for [join $args /]"
    }
    return [dict get $record {*}$args]
}

proc ::rimtune::family::title {text {mark =}} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc ::rimtune::family::range_text {low high scale} {
    set low [format %g [expr {$low * $scale}]]
    set high [format %g [expr {$high * $scale}]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

# Text of the report. Each member is a dict of name, path, spec, status
# (sized or failed), message, sizes, rows and its times; run holds the
# commit, the command and the seconds of the whole run.
proc ::rimtune::family::report {members run} {
    variable corners
    variable devices
    set count [llength $members]
    set lines [list \
        ".. Generated by bin/rimtune family (make family) from the specifications of the family; do not edit." \
        "" \
        "=========================" \
        "LDO Specification Family" \
        "=========================" \
        "" \
        "This run holds $count [expr {$count == 1 ? "member" : "members"}] of the specification family of the capacitor-less" \
        "LDO. Each member is sized by rimtune size from the same template and gm/ID" \
        "tables into a cell of its own. The dc, loop and step benches then run on the" \
        "schematic of that cell at the corners [join [lrange $corners 0 end-1] {, }] and [lindex $corners end], over the member's" \
        "own VIN and load range, and each member is judged against the limits of its" \
        "own specification." \
        ""]

    lappend lines {*}[title "1. Design"]
    set design {}
    foreach member $members {
        set spec [field $member spec]
        lappend design [list [field $member name] [field $member path] \
            [range_text [field $spec vin_min] [field $spec vin_max] 1] \
            [format %g [field $spec vout]] [format %g [field $spec vref]] \
            [range_text [field $spec iload_min] [field $spec iload_max] 1e6] \
            [range_text [field $spec cload_min] [field $spec cload_max] 1e12] \
            [format %g [expr {[field $spec iq_max] * 1e6}]] [format %g [field $spec pm_min]] \
            [format %g [expr {[field $spec undershoot_max] * 1e3}]]]
    }
    lappend lines {*}[table "The members and their specifications are listed below." \
        {member specification "VIN (V)" "VOUT (V)" "VREF (V)" "load (uA)" "load capacitor (pF)"
         "Iq max (uA)" "margin min (deg)" "undershoot max (mV)"} $design]

    lappend lines {*}[title "2. Sizes"]
    lappend lines {*}[table "The sized values that set the members apart are taken from these devices." \
        {device value function} {
            {XMP  "w, nf"  "pass device"}
            {XRC  l        "compensation resistor Rc"}
            {XCC  units    "Miller capacitor Cc"}
            {XCD  units    "dynamic tail capacitors"}
            {XCO  units    "output capacitor"}
            {XRB  l        "resistor of the beta multiplier"}
            {XR1  l        "each half of the feedback divider"}
            {XMA  w        "each side of the input pair"}
            {XMT  w        "dynamic tail source"}
            {XMK8 nf       "start-up clamp pull-up source"}
        }]
    set size_rows {}
    set unsized {}
    foreach member $members {
        if {[field $member status] ne "sized"} {
            lappend unsized [field $member name]
            continue
        }
        set row [list [field $member name]]
        foreach {key device parameter} $devices {
            lappend row [field $member sizes $key]
        }
        lappend size_rows $row
    }
    if {[llength $size_rows] > 0} {
        lappend lines {*}[table "The sizes of each member are these, widths and lengths in um and capacitors in MiM units of the template." \
            {member "XMP w" "XMP nf" "XRC l" XCC XCD XCO "XRB l" "XR1 l" "XMA w" "XMT w" "XMK8 nf"} $size_rows]
    }
    if {[llength $unsized] > 0} {
        lappend lines "No cell was sized for [join $unsized {, }], so [expr {[llength $unsized] == 1 ? "it has" : "they have"}] no sizes." ""
    }

    lappend lines {*}[title "3. Rows"]
    lappend lines {*}[table "Each row takes the worst figure over its points at every corner, on the schematic." \
        {row figure points limit} {
            {vout             "dc vout_v"           "iload_min and iload_max, both VIN"   "within 3 % of vout"}
            {quiescent        "dc iq_ua"            "no load, both VIN"                   "at most iq_max"}
            {load_regulation  "dc vout_v change"    "iload_min to iload_max, each VIN"   "at most 10 mV"}
            {phase_margin     "loop pm_deg"         "both VIN, iload_min, iload_max/10 and iload_max, cload_min and cload_max"  "at least pm_min"}
            {undershoot       "step undershoot_mv"  "both VIN, cload_min and cload_max"   "at most undershoot_max"}
        }]
    lappend lines \
        "The load regulation limit is that of the locked specification table of the" \
        "LDO. A point whose run failed or printed no readable figure gives its row no" \
        "figure, which counts as a miss." ""

    lappend lines {*}[title "4. Results"]
    set section 1
    set misses {}
    foreach member $members {
        set name [field $member name]
        lappend lines {*}[title "4.$section $name" -]
        incr section
        if {[field $member status] ne "sized"} {
            set message [field $member message]
            lappend lines "The sizing of $name failed with the message below, so no bench was run." "" \
                "::" "" "   $message" ""
            lappend misses [pending_row [miss_key $name sizing] $message]
            continue
        }
        set result_rows {}
        foreach row [field $member rows] {
            lappend result_rows [list [field $row row] [field $row limit] [field $row figure] \
                [field $row where] [field $row status]]
            if {[field $row status] ne "met"} {
                lappend misses [pending_row [miss_key $name [field $row row]] [field $row reason]]
            }
        }
        lappend lines {*}[table "The rows of $name are these." {row limit worst where result} $result_rows]
        if {![dict exists $member failures]} {
            error "family: the report has no list of failed points for $name"
        }
        set failed [dict get $member failures]
        if {[llength $failed] > 0} {
            lappend lines "The following points gave no figure." ""
            foreach failure $failed {
                lassign $failure bench where reason
                lappend lines "- $bench at $where: $reason"
            }
            lappend lines ""
        }
    }

    lappend lines {*}[title "5. Misses"]
    if {[llength $misses] == 0} {
        lappend lines "Every row of every member is met." ""
    } else {
        lappend lines [expr {[llength $misses] == 1 ? "One row is missed, and it must stand as a row of signoff/pending."
                             : "[llength $misses] rows are missed, and each must stand as a row of signoff/pending."}] "" "::" ""
        foreach miss $misses {
            lappend lines "   $miss"
        }
        lappend lines ""
    }

    lappend lines {*}[title "6. Run"]
    lappend lines \
        "This report was made at commit [field $run commit] by" \
        "\`\`[field $run command]\`\`, which took [field $run seconds] s." ""
    set time_rows {}
    foreach member $members {
        lappend time_rows [list [field $member name] [field $member size_seconds] [field $member bench_seconds] \
            [field $member runs]]
    }
    lappend lines {*}[table "The times of each member are these." \
        {member "sizing (s)" "benches (s)" "bench runs"} $time_rows]
    return [join [lrange $lines 0 end-1] \n]\n
}

# ------------------------------------------------------------------------------
# Member run
# ------------------------------------------------------------------------------

proc ::rimtune::family::say {format args} {
    puts [format "family: $format" {*}$args]
    flush stdout
}

# Sizing and benches of one member; returns its dict for the report.
proc ::rimtune::family::member {path settings} {
    variable benches
    array set option $settings
    set root $option(-root)
    set name [member_name $path]
    set source [relative $path $root]
    set spec [::rimtune::spec::read $path]
    set folder [file join $option(-folder) $name]
    set cell [file join $folder ldo.spice]
    file delete -force $folder
    file mkdir $folder
    set record [dict create name $name path $source spec $spec runs 0 bench_seconds 0 failures {}]

    # sizing
    set command [size_command bin/rimtune $source $cell [file join $folder size] $option(-gmid) \
        $option(-jobs) $option(-size_jobs)]
    say "%s: %s" $name [join $command]
    set start [clock milliseconds]
    set status [catch {exec {*}$command >& [file join $folder size.txt]}]
    dict set record size_seconds [format %.0f [expr {([clock milliseconds] - $start) / 1e3}]]
    set handle [open [file join $folder size.txt]]
    set output [read $handle]
    close $handle
    if {!$status && ![file exists $cell]} {
        error "family: the sizing of $name ended without an error but wrote no $cell"
    }
    if {$status} {
        dict set record status failed
        dict set record message [size_message $output]
        say "%s: sizing failed in %s s: %s" $name [dict get $record size_seconds] [dict get $record message]
        return $record
    }
    dict set record status sized
    dict set record sizes [sizes $cell]
    say "%s: sized in %s s" $name [dict get $record size_seconds]

    # configuration
    set config [file join $folder $name.toml]
    set handle [open $config w]
    puts -nonewline $handle [config_text $spec $source $cell $option(-limits)]
    close $handle
    if {[catch {exec signoff validate $config 2>@1} message]} {
        error "family: signoff refuses $config: $message"
    }

    # benches
    set start [clock milliseconds]
    set results {}
    set failures {}
    foreach bench $benches {
        set out [file join $folder run_$bench]
        set arguments [list sim $config $bench --schematic --corner [join $::rimtune::family::corners ,] \
            -j $option(-jobs) --out $out {*}[at_options $spec $bench]]
        say "%s: signoff %s" $name [join $arguments]
        set status [catch {exec signoff {*}$arguments 2>@1} output options]
        set handle [open [file join $folder sim_$bench.txt] w]
        puts -nonewline $handle $output
        close $handle
        # signoff sim ends with 1 when a run fails, which that point's result
        # then shows, and with 2 when it cannot read the configuration.
        if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "family: signoff sim did not run for $name: $output"
        }
        if {$status && [lindex [dict get $options -errorcode] 2] == 2} {
            error "family: signoff sim refuses the configuration of $name: [lindex [split $output \n] 0]"
        }
        dict set results $bench [collect $spec $bench $output $out]
        dict for {key entry} [dict get $results $bench] {
            dict incr record runs
            if {[dict exists $entry failure]} {
                lappend failures [list $bench [place [dict get $entry point]] [dict get $entry failure]]
            }
        }
    }
    dict set record bench_seconds [format %.0f [expr {([clock milliseconds] - $start) / 1e3}]]
    dict set record failures $failures
    if {[llength $failures] > 0} {
        foreach failure $failures {
            say "%s: no figure from %s at %s: %s" $name {*}$failure
        }
    }
    dict set record rows [judge_rows $spec $results]
    say "%s: %d bench runs in %s s" $name [dict get $record runs] [dict get $record bench_seconds]
    return $record
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# Sizes and runs every member, writes the report and compares the misses
# with the pending list. Returns the exit status.
proc ::rimtune::family::run {args} {
    array set option {-members {} -jobs 2 -commit "" -command "bin/rimtune family" -out doc/family.rst
                      -folder build/family -gmid build/gmid -limits signoff/ldo.limits.toml
                      -pending signoff/pending -root .}
    array set option $args
    set start [clock milliseconds]
    if {$option(-commit) eq ""} {
        error "family: -commit names the commit of the run"
    }
    set root [file normalize $option(-root)]
    set members $option(-members)
    if {[llength $members] == 0} {
        set members [default_members $root]
    }
    set members [lmap path $members {file normalize $path}]
    set option(-out) [file normalize $option(-out)]
    set previous [pwd]
    cd $root
    set option(-root) $root

    # every input before the first sizing
    set names {}
    foreach path $members {
        set name [member_name $path]
        if {$name in $names} {
            error "family: two members are named $name"
        }
        lappend names $name
        ::rimtune::spec::read $path
    }
    corner_entries $option(-limits)
    set listed [listed $option(-pending)]
    catch {exec bin/rimtune size -help 2>@1} help
    set option(-size_jobs) [takes_jobs $help]
    if {!$option(-size_jobs)} {
        say "rimtune size takes no -jobs, so the sizing runs without it"
    }

    set records {}
    foreach path $members {
        lappend records [member $path [array get option]]
    }

    # misses
    set judged {}
    set misses {}
    foreach record $records {
        set name [dict get $record name]
        lappend judged [miss_key $name sizing]
        if {[dict get $record status] ne "sized"} {
            dict set misses [miss_key $name sizing] [dict get $record message]
            continue
        }
        foreach row [dict get $record rows] {
            set key [miss_key $name [dict get $row row]]
            lappend judged $key
            if {[dict get $row status] ne "met"} {
                dict set misses $key [dict get $row reason]
            }
        }
    }
    set errors [compare $judged $misses $listed $names]

    set seconds [format %.0f [expr {([clock milliseconds] - $start) / 1e3}]]
    set text [report $records [dict create commit $option(-commit) command $option(-command) seconds $seconds]]
    file mkdir [file dirname $option(-out)]
    set handle [open $option(-out) w]
    puts -nonewline $handle $text
    close $handle
    say "wrote %s, %s s in all" $option(-out) $seconds
    cd $previous

    foreach record $records {
        if {[dict get $record status] eq "sized"} {
            foreach row [dict get $record rows] {
                say "%s/%s: %s, %s at %s (%s)" [dict get $record name] [dict get $row row] [dict get $row status] \
                    [dict get $row figure] [dict get $row where] [dict get $row limit]
            }
        }
    }
    if {[dict size $misses] > 0} {
        puts "pending rows of the misses:"
        dict for {key reason} $misses {
            puts [pending_row $key $reason]
        }
    }
    return [::rimtune::predict::verdict family $errors $option(-pending)]
}
