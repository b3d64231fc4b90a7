# ==============================================================================
# datasheet.tcl  Datasheet of the LDO and the Pierce amplifier
# ==============================================================================

package require csv
package require json
package require sha256

namespace eval ::rimtune::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # pins: name, direction, function
    variable ldo_pins {
        VIN  supply "input supply, 1.8 V to 3.3 V"
        VOUT output "regulated 1.2 V, up to 200 uA"
        VSNS input  "sense input of the divider, tied to VOUT at the load"
        VREF input  "0.6 V reference"
        EN   input  "enable, VIN domain, active high"
        VSS  ground "ground"
    }
    variable pierce_pins {
        XIN    inout  "crystal, amplifier input"
        XOUT   inout  "crystal, amplifier output"
        VDD    supply "the LDO's VOUT, 1.164 V to 1.236 V"
        OSC_EN input  "enable, active high"
        VSS    ground "ground"
    }

    # load of a bench whose rows do not sweep iload
    variable bench_loads {
        step    "load 1 uA to 200 uA and back"
        load    "load 1 uA to 200 uA"
        startup "no load"
        enable  "no load"
        osc     "crystal"
    }

    # at keys: label and unit, a flag being on or off
    variable keys {
        vdd       {""             V}
        iload     {load           A}
        cload     {CL             F}
        ten       {"EN rise"      s}
        slew      {"VIN slew"     V/us}
        tstop     {"transient to" s}
        tevent    {"event at"     s}
        rm        {"crystal Rm"   Ohm}
        vdip      {"VIN dip to"   V}
        load_step {"load step"    flag}
        vin_dip   {"VIN dip"      flag}
    }

    # row of the Monte Carlo table
    variable monte_carlo vout_mismatch

    # Plots: name, deck under benches, row whose worst corner is drawn
    # beside tt, at keys taken from that row's worst point, fixed
    # parameters, loads run, and the figure that each run prints with the
    # row that holds it in the sign-off run.
    variable plots {
        loop       datasheet/loop.sp      phase_margin    {vdd cload}  {}        {1u 200u}  pm_deg        phase_margin
        step       datasheet/step.sp      undershoot      {vdd cload}  {}        {}         undershoot_mv undershoot
        line_step  datasheet/line_step.sp vin_step_peak   {iload slew} {}        {}         peak_v        vin_step_peak
        psrr       datasheet/psrr.sp      psrr_10k        {vdd iload}  {}        {}         psrr_10k_db   psrr_10k
        vin_sweep  datasheet/vin_sweep.sp vout            {iload}      {vdd 3.3} {}         vout_v        vout
        load_sweep ldo_dc.sp              load_regulation {vdd}        {}        {1u 5u 10u 20u 50u 100u 150u 200u} vout_v vout
        startup    datasheet/startup.sp   startup_peak    {vdd}        {}        {}         peak_v        startup_peak
    }

    # Figures: title, x label, panels of y label and gnuplot columns,
    # settings, and the drawing of each curve
    variable figures {
        loop       {"Loop gain"         "frequency (Hz)" {"gain (dB)" 1:2 "phase (deg)" 1:3}
                    {"set logscale x" "set xrange [1:1e9]" "set format x '%.0s%c'"} lines}
        step       {"Load step"         "time (us)"      {"VOUT (V)" ($1*1e6):2 "load (uA)" ($1*1e6):3}
                    {"set xrange [15:80]"} lines}
        line_step  {"Line step"         "time (us)"      {"VIN (V)" ($1*1e6):2 "VOUT (V)" ($1*1e6):3}
                    {"set xrange [245:270]"} lines}
        psrr       {"Supply rejection"  "frequency (Hz)" {"PSRR (dB)" 1:2}
                    {"set logscale x" "set format x '%.0s%c'"} lines}
        vin_sweep  {"VOUT against VIN"  "VIN (V)"        {"VOUT (V)" 2:3}
                    {"set xrange [0:3.3]"} lines}
        load_sweep {"VOUT against load" "load (uA)"      {"VOUT (V)" 1:2}
                    {"set xrange [0:200]"} "linespoints pt 7 ps 0.7"}
        startup    {"Start-up"          "time (us)"      {"VOUT (V)" ($1*1e6):3 "VIN (V)" ($1*1e6):2}
                    {"set xrange [0:50]"} lines}
    }

    # columns that a plot deck writes after the scale; a plot without them
    # draws the figure that its runs print
    variable columns {
        loop       {gain_db phase_deg}
        step       {v(vout) load_ua}
        line_step  {v(vin) v(vout)}
        psrr       {psrr_db}
        vin_sweep  {v(vin) v(vout)}
        startup    {v(vin) v(vout)}
    }

    # pending rows by key: block and plain words
    variable pending_known {
        rimtune:loop_isolation {LDO
            "The loop-isolation criterion is missed. With the transient path and the start-up clamp opened, the phase margin rises by more than the 10 deg that the criterion allows at some points, so the margin of the loop bench is not the main loop's alone (LDO Hand Sizing, Section 12.3)."}
        rimtune:cosimulation {both
            "The co-simulation of the sequencer with the LDO and the amplifier at transistor level is not built yet."}
        rimtune:verilog_a_model {LDO
            "The Verilog-A model of the LDO is not built yet."}
        rimtune:ldo_off_current {LDO
            "With EN low the LDO draws 27.4 uA at VIN 1.8 V and 140.9 uA at 3.3 V, because its start-up device holds the bias core against the disable switch (Design Review, finding 27). No row of the specification holds the off state, and the system ties EN high."}
        rimtune:bandgap {LDO
            "The bandgap reference comes with the next release. Every figure of the LDO is taken with an ideal 0.6 V source at VREF."}
        rimtune:oscillator_layout {amplifier
            "The amplifier's layout comes with the next release, so its rows hold the schematic."}
        rimtune:pierce:startup_transient {amplifier
            "The start-up row is met as the osc bench defines it, but a time-scaled transient grows more slowly near its final amplitude than the bench assumes, which puts the slowest start-up past the row's limit (Pierce Amplifier, Section 5.2)."}
    }

    # pending rows that concern neither block: key pattern and words
    variable pending_other {
        rimtune:datasheet  "this datasheet"
        rimtune:family:*   "members of the specification family"
    }
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc ::rimtune::datasheet::read_text {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::rimtune::datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

# One TOML value at the start of text: {value rest}. Numbers keep their
# literal text, because the run's where strings repeat it.
proc ::rimtune::datasheet::toml_value {text} {
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        if {![regexp {^"([^"\\]*)"(.*)$} $text -> value rest]} {
            error "string without its closing quote"
        }
        return [list $value $rest]
    }
    if {$first eq "\["} {
        set items {}
        set rest [string range $text 1 end]
        while 1 {
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\]"} {
                return [list $items [string range $rest 1 end]]
            }
            lassign [toml_value $rest] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {[string index $rest 0] ne "\]"} {
                error "list item not followed by a comma or a bracket"
            }
        }
    }
    if {$first eq "\{"} {
        set table {}
        set rest [string range $text 1 end]
        while 1 {
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\}"} {
                return [list $table [string range $rest 1 end]]
            }
            if {![regexp {^(\w+)\s*=(.*)$} $rest -> key rest]} {
                error "inline table without a key"
            }
            lassign [toml_value $rest] item rest
            dict set table $key $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {[string index $rest 0] ne "\}"} {
                error "table entry not followed by a comma or a brace"
            }
        }
    }
    if {[regexp {^(true|false)\M(.*)$} $text -> value rest]} {
        return [list $value $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> value rest]} {
        return [list $value $rest]
    }
    error "no value"
}

# Corners, rows, benches and cells of a sign-off configuration and the files
# that it includes. Rows of an included file are marked as rows of the
# specification, the others as the project's.
proc ::rimtune::datasheet::read_config {config} {
    variable root
    set result [dict create corners {} rows {} benches {} cells {} layouts {}]
    set files [list [list $config project]]
    while {[llength $files] > 0} {
        lassign [lindex $files 0] path origin
        set files [lrange $files 1 end]
        set section ""
        set entry {}
        set number 0
        foreach line [split [read_text $path] \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[regexp {^\[\[(\w+)\]\]$} $line -> table] || [regexp {^\[(\w+)\]$} $line -> table]} {
                if {$entry ne ""} {
                    set result [add_entry $result $section $entry $path]
                }
                set section $table
                set entry [dict create line $number origin $origin]
                continue
            }
            if {![regexp {^(\w+)\s*=(.*)$} $line -> key text]} {
                error "datasheet: line $number of '$path' cannot be read: '$line'"
            }
            if {[catch {toml_value $text} parsed]} {
                error "datasheet: line $number of '$path' holds a value that cannot be read ($parsed): '$line'"
            }
            lassign $parsed value rest
            if {![regexp {^\s*(#.*)?$} $rest]} {
                error "datasheet: line $number of '$path' holds more than one value: '$line'"
            }
            if {$section eq ""} {
                if {$key eq "include"} {
                    foreach file $value {
                        lappend files [list [file join $root $file] specification]
                    }
                }
                continue
            }
            if {[dict exists $entry $key]} {
                error "datasheet: line $number of '$path' gives $key twice"
            }
            dict set entry $key $value
        }
        if {$entry ne ""} {
            set result [add_entry $result $section $entry $path]
        }
    }

    # the specification's corners and rows ahead of the project's
    foreach key {corners rows} {
        set ordered {}
        foreach origin {specification project} {
            foreach entry [dict get $result $key] {
                if {[dict get $entry origin] eq $origin} {
                    lappend ordered $entry
                }
            }
        }
        dict set result $key $ordered
    }

    # corners of the rows, the kit's typical corner at 27 C
    set names [lmap corner [dict get $result corners] {dict get $corner name}]
    if {"tt" ni $names} {
        error "datasheet: '$config' has no corner tt"
    }
    foreach corner [dict get $result corners] {
        if {[dict get $corner name] eq "tt" && [dict get $corner temp] != 27} {
            error "datasheet: corner tt of '$config' is at [dict get $corner temp] C, not 27 C"
        }
    }
    return $result
}

proc ::rimtune::datasheet::add_entry {result section entry path} {
    set where "the \[\[$section\]\] entry at line [dict get $entry line] of '$path'"
    switch -- $section {
        corner {
            foreach key {name process vdd temp} {
                if {![dict exists $entry $key]} {
                    error "datasheet: $where has no $key"
                }
            }
            set res [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}]
            set cap [expr {[dict exists $entry cap] ? [dict get $entry cap] : "typ"}]
            if {$res ne $cap} {
                error "datasheet: $where sets res $res and cap $cap, which the kit does not pair"
            }
            dict set entry passive $res
            dict lappend result corners $entry
        }
        spec {
            foreach key {name figure about} {
                if {![dict exists $entry $key]} {
                    error "datasheet: $where has no $key"
                }
            }
            if {![dict exists $entry min] && ![dict exists $entry max]} {
                error "datasheet: row [dict get $entry name] of '$path' has no limit"
            }
            foreach key {min max} {
                if {[dict exists $entry $key] && ![::rimtune::ngspice::number [dict get $entry $key]]} {
                    error "datasheet: row [dict get $entry name] of '$path' has the $key '[dict get $entry $key]'"
                }
            }
            foreach row [dict get $result rows] {
                if {[dict get $row name] eq [dict get $entry name]} {
                    error "datasheet: row [dict get $entry name] is given twice, the second time in '$path'"
                }
            }
            dict lappend result rows $entry
        }
        bench {
            dict lappend result benches [dict get $entry name]
        }
        cell {
            dict lappend result cells [dict get $entry name]
            if {[dict exists $entry layout]} {
                dict set result layouts [dict get $entry name] [dict get $entry layout]
            }
        }
    }
    return $result
}

proc ::rimtune::datasheet::corner {config name} {
    foreach corner [dict get $config corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "datasheet: no corner $name in the configuration"
}

# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

# values.csv into a dict row -> list of {where value unit netlist}
proc ::rimtune::datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: '$path' has no header row,where,value,unit,netlist"
    }
    set values {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: line $number of '$path' has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        if {![::rimtune::ngspice::number $value]} {
            error "datasheet: line $number of '$path' holds '$value' for $row, not a number"
        }
        if {[dict exists $seen $row $where]} {
            error "datasheet: line $number of '$path' repeats $row at '$where'"
        }
        dict set seen $row $where 1
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# table.md into a dict description -> status
proc ::rimtune::datasheet::read_table {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
        || [lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
        error "datasheet: '$path' does not begin with the heading of a sign-off table"
    }
    set result {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            error "datasheet: line $number of '$path' cannot be read: '$line'"
        }
        set cells [split [string map [list " | " \x01] $inner] \x01]
        if {[llength $cells] != 8} {
            error "datasheet: line $number of '$path' has [llength $cells] cells"
        }
        set about [lindex $cells 0]
        if {[dict exists $result $about]} {
            error "datasheet: line $number of '$path' repeats the row '$about'"
        }
        dict set result $about [string trim [lindex $cells 7]]
    }
    return $result
}

proc ::rimtune::datasheet::read_report {path} {
    if {[catch {::json::json2dict [read_text $path]} report]} {
        error "datasheet: '$path' is no JSON report: $report"
    }
    foreach key {name verdict} {
        if {![dict exists $report $key]} {
            error "datasheet: '$path' has no $key"
        }
    }
    return $report
}

# size of the cell's LEF from the report, {width height} in um
proc ::rimtune::datasheet::lef_size {report path} {
    if {[dict exists $report checks lef items]} {
        foreach item [dict get $report checks lef items] {
            if {[string match */size [dict get $item name]]
                && [regexp {^([0-9.]+) by ([0-9.]+) um$} [dict get $item text] -> width height]} {
                return [list $width $height]
            }
        }
    }
    error "datasheet: '$path' gives no size of the LEF"
}

# port names of a subcircuit
proc ::rimtune::datasheet::ports {path cell} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> names]} {
            return [regexp -all -inline {\S+} $names]
        }
    }
    error "datasheet: '$path' has no subcircuit $cell"
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# corner, point and sample of a where string
proc ::rimtune::datasheet::parse_where {where} {
    set words [split $where " "]
    set sample ""
    if {[llength $words] >= 3 && [lindex $words end-1] eq "sample"} {
        set sample [lindex $words end]
        set words [lrange $words 0 end-2]
        if {![string is digit -strict $sample]} {
            error "sample '$sample'"
        }
    }
    set point {}
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "word '$word'"
        }
        dict set point $key $value
    }
    return [list [lindex $words 0] $point $sample]
}

# at table of a row as key -> list of literal values
proc ::rimtune::datasheet::at_of {row} {
    set at {}
    if {[dict exists $row at]} {
        dict for {key value} [dict get $row at] {
            dict set at $key $value
        }
    }
    return $at
}

proc ::rimtune::datasheet::row_corners {config row} {
    set all [lmap corner [dict get $config corners] {dict get $corner name}]
    if {[dict exists $row corners]} {
        foreach name [dict get $row corners] {
            if {$name ni $all} {
                error "datasheet: row [dict get $row name] names the corner $name, which the configuration lacks"
            }
        }
        return [dict get $row corners]
    }
    if {[dict exists $row samples]} {
        return tt
    }
    return $all
}

# Figures of one row, checked against the row's corners, at table and
# samples: a dict of figures {where value corner point sample}, netlists,
# least, greatest, worst {where value corner point sample}, typical, met.
proc ::rimtune::datasheet::row_figures {config row values source} {
    set name [dict get $row name]
    if {![dict exists $values $name]} {
        error "datasheet: row $name has no figure in $source"
    }
    if {[dict exists $row statistic]} {
        error "datasheet: row $name takes the statistic [dict get $row statistic], which the datasheet does not show"
    }
    set entries [dict get $values $name]
    lassign [split [dict get $row figure] .] owner
    set figures {}
    set netlists {}
    foreach entry $entries {
        lassign $entry where value unit netlist
        if {$unit ne [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]} {
            error "datasheet: row $name at '$where' is in '$unit' in $source, not in its own unit"
        }
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
        if {$owner ni [dict get $config benches]} {
            lappend figures [list $where $value "" {} ""]
            continue
        }
        if {[catch {parse_where $where} parsed]} {
            error "datasheet: row $name has the figure '$where' in $source, which cannot be read ($parsed)"
        }
        lappend figures [list $where $value {*}$parsed]
    }

    # grid of a bench row
    if {$owner ni [dict get $config benches]} {
        if {$owner ni [dict get $config cells]} {
            error "datasheet: row $name reads [dict get $row figure], of no bench or cell of the configuration"
        }
        if {[llength $figures] != 1} {
            error "datasheet: row $name has [llength $figures] figures in $source, where its cell gives one"
        }
    } else {
        set at [at_of $row]
        set points 1
        dict for {key list} $at {
            set points [expr {$points * [llength $list]}]
        }
        set samples [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]
        set corners [row_corners $config $row]
        set counts {}
        foreach figure $figures {
            lassign $figure where value corner point sample
            if {$corner ni $corners} {
                error "datasheet: row $name has a figure at '$where' in $source, at a corner that the row does not have"
            }
            if {[lsort [dict keys $point]] ne [lsort [dict keys $at]]} {
                error "datasheet: row $name has a figure at '$where' in $source, off the row's at table"
            }
            dict for {key value} $point {
                if {$value ni [dict get $at $key]} {
                    error "datasheet: row $name has a figure at '$where' in $source, off the row's at table"
                }
            }
            if {($samples == 0) != ($sample eq "") || ($sample ne "" && ($sample < 1 || $sample > $samples))} {
                error "datasheet: row $name has a figure at '$where' in $source, off the row's samples"
            }
            dict incr counts $corner
        }
        set wanted [expr {$points * max($samples, 1)}]
        foreach corner $corners {
            if {![dict exists $counts $corner]} {
                error "datasheet: row $name has no figure at $corner in $source"
            }
            if {[dict get $counts $corner] != $wanted} {
                error "datasheet: row $name has [dict get $counts $corner] of its $wanted figures at $corner in $source"
            }
        }
    }

    # least, greatest and the worst: the figure nearest its limit or furthest past it
    set least ""
    set greatest ""
    set worst ""
    set margin ""
    set met 1
    foreach figure $figures {
        set value [lindex $figure 1]
        if {$least eq "" || $value < $least} { set least $value }
        if {$greatest eq "" || $value > $greatest} { set greatest $value }
        set room {}
        if {[dict exists $row min]} { lappend room [expr {$value - [dict get $row min]}] }
        if {[dict exists $row max]} { lappend room [expr {[dict get $row max] - $value}] }
        set room [tcl::mathfunc::min {*}$room]
        if {$room < 0} { set met 0 }
        if {$margin eq "" || $room < $margin} {
            set margin $room
            set worst $figure
        }
    }

    # Typical: tt at the worst point, the mean over the samples of a sampled
    # row. A row that names its corners without tt has none.
    lassign $worst - - corner point
    if {$corner eq ""} {
        set typical [lindex $worst 1]
    } elseif {"tt" ni [row_corners $config $row]} {
        set typical ""
    } else {
        set sum 0.0
        set count 0
        foreach figure $figures {
            lassign $figure - value other place
            if {$other eq "tt" && [dict_equal $place $point]} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        if {$count == 0} {
            error "datasheet: row $name has no figure at tt at its worst point in $source"
        }
        set typical [expr {$sum / $count}]
    }
    return [dict create figures $figures netlists $netlists least $least greatest $greatest \
        worst $worst typical $typical met $met]
}

proc ::rimtune::datasheet::dict_equal {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {key value} $a {
        if {![dict exists $b $key] || [dict get $b $key] ne $value} {
            return 0
        }
    }
    return 1
}

# Figures of every row of a block's run, with the status that its table
# gives, which must agree with the values.
proc ::rimtune::datasheet::block {config_path run} {
    set config [read_config $config_path]
    set values_path [file join $run spec values.csv]
    set table_path [file join $run spec table.md]
    set values [read_values $values_path]
    set statuses [read_table $table_path]
    set report [read_report [file join $run report.json]]

    set rows {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set figures [row_figures $config $row $values $values_path]
        set about [dict get $row about]
        if {![dict exists $statuses $about]} {
            error "datasheet: row $name has no line in $table_path"
        }
        set status [dict get $statuses $about]
        dict unset statuses $about
        if {![regexp {^(met|missed)( on the schematic)?( \(stretch\))?$} $status -> word schematic stretch]} {
            error "datasheet: row $name has the status '$status' in $table_path, which cannot be read"
        }
        if {($stretch ne "") != ([dict exists $row stretch] && [dict get $row stretch])} {
            error "datasheet: row $name is marked '$status' in $table_path, against its stretch key"
        }
        if {($word eq "met") != [dict get $figures met]} {
            error "datasheet: row $name is $word in $table_path, but its figures in $values_path say otherwise"
        }
        lappend rows [dict merge $row $figures [dict create status $status]]
    }
    foreach name [dict keys $values] {
        if {$name ni [lmap row $rows {dict get $row name}]} {
            error "datasheet: $values_path holds the row $name, which '$config_path' does not have"
        }
    }
    if {[dict size $statuses] > 0} {
        error "datasheet: $table_path holds the row '[lindex [dict keys $statuses] 0]', which '$config_path' does not have"
    }
    return [dict create config $config rows $rows report $report run $run \
        count [llength [concat {*}[dict values $values]]]]
}

proc ::rimtune::datasheet::row_of {block name} {
    foreach row [dict get $block rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "datasheet: the run has no row $name"
}

# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

proc ::rimtune::datasheet::figure {value} {
    return [format %.5g $value]
}

# a literal value with its SI prefix and unit: 50p F -> 50 pF
proc ::rimtune::datasheet::quantity {literal unit} {
    if {[regexp {^([-+]?[0-9.]+)([fpnumkM]?)$} $literal -> number prefix]} {
        if {$number == 0} {
            return "0 [expr {$unit eq "A" ? "uA" : ($unit eq "F" ? "pF" : $unit)}]"
        }
        return "$number $prefix$unit"
    }
    return "$literal $unit"
}

proc ::rimtune::datasheet::flag {label value} {
    if {$value ni {0 1}} {
        error "datasheet: the $label flag is '$value', not 0 or 1"
    }
    return [expr {$value ? "with $label" : "without $label"}]
}

proc ::rimtune::datasheet::alternatives {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] or [lindex $items end]"
}

# one at key's values in words, with a shared unit written once
proc ::rimtune::datasheet::condition {key values supply} {
    variable keys
    if {![dict exists $keys $key]} {
        error "datasheet: the at key $key has no words in the datasheet"
    }
    lassign [dict get $keys $key] label unit
    if {$key eq "vdd"} {
        set label $supply
    }
    if {$key eq "iload" && $values eq "0"} {
        return "no load"
    }
    if {$unit eq "flag"} {
        return [alternatives [lmap value $values {flag $label $value}]]
    }
    set pairs [lmap value $values {quantity $value $unit}]
    set units [lsort -unique [lmap pair $pairs {lindex $pair 1}]]
    if {[llength $units] == 1} {
        set text "[alternatives [lmap pair $pairs {lindex $pair 0}]] $units"
    } else {
        set text [alternatives $pairs]
    }
    return [string trim "$label $text"]
}

proc ::rimtune::datasheet::conditions {row supply} {
    variable bench_loads
    set parts {}
    set at [at_of $row]
    dict for {key values} $at {
        lappend parts [condition $key $values $supply]
    }
    lassign [split [dict get $row figure] .] bench
    if {![dict exists $at iload] && [dict exists $bench_loads $bench]} {
        lappend parts [dict get $bench_loads $bench]
    }
    if {[dict exists $row samples]} {
        set corners [expr {[dict exists $row corners] ? [join [dict get $row corners] {, }] : "tt"}]
        lappend parts "[dict get $row samples] samples at $corners"
    } elseif {[dict exists $row corners]} {
        lappend parts "at [join [dict get $row corners] {, }]"
    }
    if {[llength $parts] == 0} {
        return "layout"
    }
    return [join $parts "; "]
}

# the worst figure's place: corner, point and sample
proc ::rimtune::datasheet::place {row} {
    variable keys
    lassign [dict get $row worst] where value corner point sample
    if {$corner eq ""} {
        return $where
    }
    set words [list $corner]
    foreach key [dict keys [at_of $row]] {
        set literal [dict get $point $key]
        set unit [lindex [dict get $keys $key] 1]
        if {$key eq "iload" && $literal eq "0"} {
            lappend words "no load"
        } elseif {$unit eq "flag"} {
            lappend words [flag [lindex [dict get $keys $key] 0] $literal]
        } else {
            lappend words [quantity $literal [lindex [dict get $keys $key] 1]]
        }
    }
    if {$sample ne ""} {
        lappend words "sample $sample"
    }
    return [join $words ", "]
}

proc ::rimtune::datasheet::limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]"
    }
    return "at most [dict get $row max]"
}

proc ::rimtune::datasheet::unit {row} {
    if {![dict exists $row unit] || [dict get $row unit] eq ""} {
        return ratio
    }
    return [dict get $row unit]
}

# characteristics table of the rows of one origin
proc ::rimtune::datasheet::characteristics {block origin supply caption} {
    set rows {}
    foreach row [dict get $block rows] {
        if {[dict get $row origin] ne $origin} continue
        lappend rows [list [dict get $row name] [conditions $row $supply] \
            [figure [dict get $row least]] [expr {[dict get $row typical] eq "" ? "not at tt" : [figure [dict get $row typical]]}] \
            [figure [dict get $row greatest]] \
            [unit $row] [limit $row] [place $row] [dict get $row status]]
    }
    if {[llength $rows] == 0} {
        return [list "The project adds no rows to this block." ""]
    }
    return [::rimtune::predict::table $caption \
        {Parameter Conditions Min Typ Max Unit Limit "Worst at" Status} $rows]
}

proc ::rimtune::datasheet::definitions {block caption} {
    set rows {}
    foreach row [dict get $block rows] {
        lappend rows [list [dict get $row name] [dict get $row about]]
    }
    return [::rimtune::predict::table $caption {Parameter Definition} $rows]
}

proc ::rimtune::datasheet::pins {pins path cell caption} {
    set names {}
    set rows {}
    foreach {name direction function} $pins {
        lappend names $name
        lappend rows [list $name $direction $function]
    }
    set found [ports $path $cell]
    if {[string toupper $found] ne $names} {
        error "datasheet: the ports of $cell in '$path' are '$found', where the pins table lists '$names'"
    }
    return [::rimtune::predict::table $caption {Pin Direction Function} $rows]
}

# mean, sigma, lowest and highest of the samples at each point of a row
proc ::rimtune::datasheet::monte_carlo {row supply} {
    set groups {}
    foreach figure [dict get $row figures] {
        lassign $figure where value corner point sample
        dict lappend groups $point $value
    }
    dict set groups {} [concat {*}[dict values $groups]]
    set rows {}
    dict for {point list} $groups {
        set count [llength $list]
        if {$point ne {} && $count != [dict get $row samples]} {
            error "datasheet: row [dict get $row name] has $count samples at '$point', not [dict get $row samples]"
        }
        set mean [expr {[tcl::mathop::+ {*}$list] / double($count)}]
        set sum 0.0
        foreach value $list {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($sum / ($count - 1))}]
        if {$point eq {}} {
            set label "every point"
        } else {
            set label [join [lmap key [dict keys [at_of $row]] {condition $key [list [dict get $point $key]] $supply}] "; "]
        }
        lappend rows [list $label $count [figure $mean] [format %.3g [expr {$sigma * 1e3}]] \
            [figure [tcl::mathfunc::min {*}$list]] [figure [tcl::mathfunc::max {*}$list]]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

proc ::rimtune::datasheet::read_pending {path} {
    set result {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: line $number of '$path' gives no reason for '$line'"
        }
        lappend result $key $reason
    }
    return $result
}

# Open items of the two blocks in plain words, and the words for the rows
# that concern neither: {items others}
proc ::rimtune::datasheet::open_items {pending blocks} {
    variable pending_known
    variable pending_other
    set items {}
    set others {}
    set predicted {}
    foreach {key reason} $pending {
        if {[dict exists $pending_known $key]} {
            lappend items [list $key {*}[dict get $pending_known $key]]
            continue
        }
        set other ""
        foreach {pattern words} $pending_other {
            if {[string match $pattern $key]} {
                set other $words
                break
            }
        }
        if {$other ne ""} {
            dict lappend others $other $key
            continue
        }
        if {[regexp {^rimtune:predict:[^/]+/[^/]+/[^/]+/(\w+)$} $key -> figure]} {
            dict incr predicted $figure
            continue
        }
        if {[regexp {^rimtune:crossings:(\w+)/(\w+)$} $key -> corner name]} {
            if {![regexp {^(\d+) of (\d+) samples? gives? no value} $reason -> failed total]} {
                error "datasheet: pending row $key gives a reason that the datasheet cannot put in words"
            }
            set verb [expr {$failed == 1 ? "gives" : "give"}]
            lappend items [list $key LDO \
                "At the corner crossing $corner, $failed of $total mismatch samples of the row $name $verb no figure, because the operating-point guard of the dc bench does not settle them (LDO Corner Crossings, Section 2)."]
            continue
        }
        set found ""
        foreach {label block} $blocks {
            if {[regexp {^(?:rimtune|\w+:spec):(\w+)$} $key -> name]} {
                foreach row [dict get $block rows] {
                    if {[dict get $row name] eq $name} {
                        set found [list $label $row]
                    }
                }
            }
        }
        if {$found eq ""} {
            error "datasheet: pending row $key is of no kind that the datasheet knows, so it cannot say whether it concerns the blocks"
        }
        lassign $found label row
        set name [dict get $row name]
        set kind [expr {[dict exists $row stretch] && [dict get $row stretch] ? "stretch row" : "row"}]
        set status [dict get $row status]
        set value "[figure [lindex [dict get $row worst] 1]] [unit $row]"
        if {[string match missed* $status] && [lindex [dict get $row worst] 2] eq ""} {
            set words "The $kind $name is missed, $value against [limit $row] [unit $row]."
        } elseif {[string match missed* $status]} {
            set words "The $kind $name is missed, $value at worst ([place $row]) against [limit $row] [unit $row]."
        } elseif {[string match "met on the schematic*" $status]} {
            set words "The $kind $name is met on the schematic only, and stands until it is met on the layout, which is not drawn yet."
        } else {
            set words "The $kind $name is met in this run and still stands on the pending list."
        }
        lappend items [list $key $label $words]
    }
    if {[dict size $predicted] > 0} {
        set total [tcl::mathop::+ {*}[dict values $predicted]]
        set parts {}
        dict for {figure count} $predicted {
            set title $figure
            if {[dict exists $::rimtune::predict::names $figure]} {
                set title [dict get $::rimtune::predict::names $figure]
            }
            lappend parts "the $title at $count [expr {$count == 1 ? "point" : "points"}]"
        }
        lappend items [list "rimtune:predict:*" LDO \
            "$total figures of the loop model lie outside their agreement targets against ngspice, [alternatives $parts] (LDO Prediction Report, Section 2). They concern the model, not the cell's figures."]
    }
    return [list $items $others]
}

# ------------------------------------------------------------------------------
# Plot runs
# ------------------------------------------------------------------------------

# deck of one plot run: title, kit, temperature and netlist, the deck's
# lines, and the parameters before .end, where ngspice keeps the last value
proc ::rimtune::datasheet::plot_deck {deck folder corner netlist parameters} {
    global env
    variable root
    if {![info exists env(PDK_ROOT)]} {
        error "datasheet: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [split [string map [list {$ROOT} $root] [read_text $deck]] \n]
    set body [lrange $lines 1 end]
    set last [lsearch -regexp [lreverse $body] {^\s*\.end\s*$}]
    if {$last < 0} {
        error "datasheet: '$deck' has no .end line"
    }
    set last [expr {[llength $body] - 1 - $last}]
    foreach {name value} $parameters {
        set body [linsert $body $last ".param $name=$value"]
        incr last
    }
    set header [::rimtune::spice::library_lines $library [dict get $corner process] [dict get $corner passive]]
    lappend header ".temp [dict get $corner temp]" ".include [file normalize $netlist]"
    ::rimtune::ngspice::spiceinit $folder
    set path [file join $folder run.sp]
    write_text $path [join [concat [lrange $lines 0 0] $header $body] \n]\n
    return $path
}

# Runs of every plot at tt and at its row's worst corner, each checked
# against the sign-off run's own figure at the same corner and point
proc ::rimtune::datasheet::plot_runs {block netlist work jobs} {
    variable root
    variable plots
    variable columns
    set config [dict get $block config]
    set decks {}
    set runs {}
    foreach {name deck row_name keep fixed loads figure check_name} $plots {
        set row [row_of $block $row_name]
        lassign [dict get $row worst] - - worst_corner point
        set corners [list tt]
        if {$worst_corner ne "tt"} {
            lappend corners $worst_corner
        }
        foreach corner_name $corners {
            set corner [corner $config $corner_name]
            set parameters [list vdd [dict get $corner vdd]]
            foreach key $keep {
                if {![dict exists $point $key]} {
                    error "datasheet: the worst point of $row_name has no $key for the $name plot"
                }
                dict set parameters $key [dict get $point $key]
            }
            set parameters [dict merge $parameters $fixed]
            foreach load [expr {[llength $loads] ? $loads : [list ""]}] {
                set run_parameters $parameters
                set label "${name}_$corner_name"
                if {$load ne ""} {
                    dict set run_parameters iload $load
                    append label "_$load"
                }
                set folder [file join $work $label]
                file delete -force $folder
                dict set decks $label [plot_deck [file join $root benches $deck] $folder $corner $netlist $run_parameters]
                dict set runs $label [dict create plot $name corner $corner_name parameters $run_parameters \
                    figure $figure check [row_of $block $check_name] folder $folder]
            }
        }
    }

    set results [::rimtune::ngspice::run_all $decks $jobs]
    set checked {}
    dict for {label run} $runs {
        lassign [dict get $results $label] status output
        set log [file join [dict get $run folder] run.log]
        if {$status ne "0" || [regexp -line -nocase {^\s*error} $output]} {
            error "datasheet: the $label run failed, see $log"
        }
        set figure [dict get $run figure]
        if {![regexp -line "^$figure = (\\S+)\$" $output -> printed] || ![::rimtune::ngspice::number $printed]} {
            error "datasheet: the $label run prints no $figure, see $log"
        }
        dict set runs $label printed $printed
        if {[dict exists $columns [dict get $run plot]]} {
            dict set runs $label data [read_wave [file join [dict get $run folder] wave.dat] [dict get $run plot]]
        }

        # the sign-off run's figure at the same corner and point, where it has one
        set row [dict get $run check]
        set wanted {}
        dict for {key value} [at_of $row] {
            if {![dict exists $run parameters $key]} {
                set wanted ""
                break
            }
            dict set wanted $key [dict get $run parameters $key]
        }
        foreach candidate [dict get $row figures] {
            lassign $candidate where value corner point
            if {$corner eq [dict get $run corner] && [dict_equal $point $wanted]} {
                if {abs($printed - $value) > 2e-3 * abs($value) + 1e-9} {
                    error "datasheet: the $label run gives $figure = $printed, where the sign-off run gives $value at '$where'"
                }
                dict incr checked [dict get $run plot]
            }
        }
    }
    foreach {name - - - - - - -} $plots {
        if {![dict exists $checked $name]} {
            error "datasheet: no run of the $name plot lies at a point of the sign-off run, so none could be checked"
        }
    }
    return $runs
}

# wrdata file of a plot run, checked: a list of rows of numbers
proc ::rimtune::datasheet::read_wave {path plot} {
    variable columns
    set lines [split [string trim [read_text $path]] \n]
    set heading [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $heading 1 end] ne [dict get $columns $plot]} {
        error "datasheet: '$path' holds the columns '$heading', not those of the $plot plot"
    }
    set width [llength $heading]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "datasheet: line $number of '$path' holds [llength $words] columns, not $width"
        }
        foreach word $words {
            if {![::rimtune::ngspice::number $word]} {
                error "datasheet: line $number of '$path' holds '$word', which is no number"
            }
        }
    }
    if {$number < 20} {
        error "datasheet: '$path' holds [expr {$number - 1}] points"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

# gnuplot script of one figure: panels of {ylabel plot-clauses}
proc ::rimtune::datasheet::gnuplot {work name png title xlabel panels {extra {}}} {
    # The key sits in a fixed right margin of the first panel only, so the
    # panels keep one width and share their time or frequency axis.
    set count [expr {[llength $panels] / 2}]
    set height [expr {$count == 1 ? 360 : 540}]
    set lines [list \
        "# Generated by rimtune/datasheet.tcl" \
        "set terminal pngcairo size 680,$height font 'Sans,9' noenhanced" \
        "set output '[file normalize $png]'" \
        "set grid" \
        "set lmargin 12" \
        "set rmargin 24" \
        "set key at screen 0.99, screen 0.92 right top vertical" {*}$extra]
    if {$count > 1} {
        lappend lines "set multiplot layout $count,1 title '$title'"
    } else {
        lappend lines "set title '$title'"
    }
    set index 0
    foreach {ylabel clauses} $panels {
        incr index
        if {$index == 2} {
            lappend lines "unset key"
        }
        if {$index == $count} {
            lappend lines "set xlabel '$xlabel'"
        }
        lappend lines "set ylabel '$ylabel'" "plot [join $clauses {, }]"
    }
    if {$count > 1} {
        lappend lines "unset multiplot"
    }
    set script [file join $work $name.gp]
    write_text $script [join $lines \n]\n
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "datasheet: gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "datasheet: gnuplot wrote no $png"
    }
}

# Curves of each plot, coloured by corner, the second load of the loop plot
# dashed. A plot without a wave file draws one point per run from the
# figure that it prints, collected into a file per corner.
proc ::rimtune::datasheet::draw {runs work prefix} {
    variable figures
    set by {}
    dict for {label run} $runs {
        dict lappend by [dict get $run plot] $label
    }

    set pictures {}
    dict for {plot labels} $by {
        lassign [dict get $figures $plot] title xlabel panels extra drawing
        set curves {}
        set points {}
        set loads {}
        foreach label $labels {
            set run [dict get $runs $label]
            set corner [dict get $run corner]
            set colour [expr {$corner eq "tt" ? "#1f4e99" : "#c0392b"}]
            set style "lw 2 lc rgb '$colour'"
            set name $corner
            if {[dict exists $run data]} {
                if {$plot eq "loop"} {
                    set load [dict get $run parameters iload]
                    if {$load ni $loads} {
                        lappend loads $load
                    }
                    if {[lsearch $loads $load] > 0} {
                        append style " dt 2"
                    }
                    append name ", [quantity $load A]"
                }
                lappend curves [list [file normalize [dict get $run data]] $style $name]
                continue
            }
            set load [lindex [quantity [dict get $run parameters iload] A] 0]
            if {[lindex [quantity [dict get $run parameters iload] A] 1] ne "uA"} {
                error "datasheet: the $label run's load is not in uA"
            }
            if {![dict exists $points $corner]} {
                dict set points $corner [list $style "load_ua [dict get $run figure]"]
            }
            dict lappend points $corner "$load [dict get $run printed]"
        }
        dict for {corner lines} $points {
            set data [file join $work ${plot}_$corner.dat]
            write_text $data [join [lrange $lines 1 end] \n]\n
            lappend curves [list [file normalize $data] [lindex $lines 0] $corner]
        }

        set panel_clauses {}
        foreach {ylabel using} $panels {
            set clauses [lmap curve $curves {
                lassign $curve data style name
                format "'%s' skip 1 using %s with %s %s title '%s'" $data $using $drawing $style $name
            }]
            lappend panel_clauses $ylabel $clauses
        }
        set png ${prefix}_$plot.png
        set words [point_words [dict get $runs [lindex $labels 0] parameters] $plot]
        gnuplot $work $plot $png "$title, $words" $xlabel $panel_clauses $extra
        if {[file size $png] > 100000} {
            error "datasheet: $png takes [file size $png] bytes, more than 100 kB"
        }
        dict set pictures $plot [list $png $words]
    }
    return $pictures
}

# a plot run's parameters in words, without those that the plot sweeps
proc ::rimtune::datasheet::point_words {parameters plot} {
    variable keys
    set skip {}
    if {$plot in {loop load_sweep}} {
        lappend skip iload
    }
    if {$plot in {line_step vin_sweep}} {
        lappend skip vdd
    }
    set words {}
    dict for {key value} $parameters {
        if {$key in $skip} continue
        switch -- $key {
            vdd   { lappend words "VIN [quantity $value V]" }
            iload { lappend words [expr {$value eq "0" ? "no load" : "load [quantity $value A]"}] }
            cload { lappend words "CL [quantity $value F]" }
            slew  { lappend words "VIN slew [quantity $value V/us]" }
            default { lappend words "$key $value" }
        }
    }
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# picture of the layout and its bounding box in um
proc ::rimtune::datasheet::layout_picture {gds png work} {
    global env
    if {![info exists env(PYTHON_EXE)]} {
        error "datasheet: PYTHON_EXE is not set; it names the Python with the klayout module"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "datasheet: PDK_ROOT is not set"
    }
    set layers [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    foreach path [list $gds $layers] {
        if {![file readable $path]} {
            error "datasheet: cannot read '$path'"
        }
    }
    set script [file join $work layout.py]
    write_text $script [string map [list @GDS@ [file normalize $gds] @LAYERS@ $layers @PNG@ [file normalize $png]] {
# Generated by rimtune/datasheet.tcl
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("@GDS@", True)
view.load_layer_props("@LAYERS@")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image("@PNG@", 720, 500)
box = view.cellview(0).layout().top_cell().dbbox()
print("bbox %.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
}]
    if {[catch {exec $env(PYTHON_EXE) $script 2>@1} output]} {
        error "datasheet: the layout picture failed: $output"
    }
    if {![regexp -line {^bbox (\S+) (\S+) (\S+) (\S+)$} $output -> left bottom right top]} {
        error "datasheet: the layout picture gives no bounding box: $output"
    }
    if {[file size $png] > 100000} {
        error "datasheet: $png takes [file size $png] bytes, more than 100 kB"
    }
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# The picture must show the layout that the run signed off, whose hash the
# run's report records among its inputs.
proc ::rimtune::datasheet::check_layout {block gds report_path} {
    set layouts [dict get $block config layouts]
    if {![dict exists $layouts ldo]} {
        error "datasheet: the LDO's configuration names no layout of the cell ldo"
    }
    set layout [dict get $layouts ldo]
    set report [dict get $block report]
    if {![dict exists $report inputs $layout]} {
        error "datasheet: '$report_path' records no hash of $layout"
    }
    if {![file readable $gds]} {
        error "datasheet: cannot read '$gds'"
    }
    if {[::sha2::sha256 -hex -filename $gds] ne [dict get $report inputs $layout]} {
        error "datasheet: '$gds' is not the layout of the run, whose report records another hash for $layout"
    }
}

# path of a file as seen from a folder
proc ::rimtune::datasheet::relative {path folder} {
    set path [file split [file normalize $path]]
    set folder [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $folder] && [lindex $path $common] eq [lindex $folder $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $folder] - $common}] ..]
    return [file join {*}$parts {*}[lrange $path $common end]]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc ::rimtune::datasheet::heading {title {rule =}} {
    return [list $title [string repeat $rule [string length $title]] ""]
}

proc ::rimtune::datasheet::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line ""
    return $lines
}

proc ::rimtune::datasheet::document {options ldo pierce pictures size bbox items others} {
    array set option $options
    if {$option(-ldo_commit) eq $option(-pierce_commit)} {
        set commits "commit $option(-ldo_commit)"
    } else {
        set commits "commits $option(-ldo_commit) (LDO) and $option(-pierce_commit) (amplifier)"
    }
    set out_folder [file dirname $option(-out)]
    set lines [list \
        ".. Generated by rimtune datasheet (rimtune/datasheet.tcl) from the sign-off runs of $commits; edit the generator, not this file." \
        "" \
        "===================================" \
        "LDO and Pierce Amplifier Datasheet" \
        "===================================" \
        ""]

    # design
    lappend lines {*}[heading "1 Design"]
    lappend lines {*}[wrap "The block ldo is a capacitor-less low-dropout regulator for the SkyWater SKY130 process. It takes VIN from 1.8 V to 3.3 V and gives 1.2 V at loads up to 200 uA from a 0.6 V reference, with no external capacitor. A single-stage error amplifier with a native NMOS input pair and a beta-multiplier bias drives a 5 V PMOS pass device, and a resistor Rc in series with a MiM capacitor Cc from the pass gate to VOUT compensates the loop. A dynamic tail, capacitors from VOUT into the amplifier's tail, takes the load step in common mode, and a start-up clamp limits the rise of VOUT above 1.2 V on an EN edge or a VIN step."]
    lappend lines {*}[wrap "The block pierce is the amplifier of the always-on 32.768 kHz Pierce oscillator that the LDO supplies. An nfet_01v8 stage inverts between XIN and XOUT, fed by a PMOS current source that a weak-inversion beta multiplier biases, with a high-ohmic feedback resistor and MiM load capacitors at both pins. OSC_EN low turns the amplifier and its bias off."]
    lappend lines {*}[wrap "The blocks are connected as in the diagram below."]
    lappend lines "::" "" {*}{
        "               VIN       EN"
        "                |         |"
        "         +------+---------+----+  VOUT               +-------------------+"
        "  VREF ->+  error amplifier    +------+------------->+ VDD               |"
        "         |  pass PMOS, Rc-Cc   |      |              |      pierce       |"
        "  VSNS ->+  start-up clamp     |     load   OSC_EN ->+ OSC_EN            |"
        "    |    |        ldo          |      |              |   XIN      XOUT   |"
        "    |    +----------+----------+      |              +----+---------+----+"
        "    |               |                 |                   |         |"
        "    |              VSS                |                   +-crystal-+"
        "    |                                 |                   |         |"
        "    +---------------------------------+                   C1        C2"
        ""
    }
    set report_ldo [dict get $ldo report]
    set report_pierce [dict get $pierce report]
    lappend lines {*}[wrap "Every figure below comes from the sign-off runs of $commits that the table lists. A run's verdict is that of its whole sign-off, and the rows that it misses are marked in Sections 4 and 6."]
    set run_rows {}
    foreach {label block report commit} [list LDO $ldo $report_ldo $option(-ldo_commit) \
                                             amplifier $pierce $report_pierce $option(-pierce_commit)] {
        set netlists [lsort -unique [concat {*}[lmap row [dict get $block rows] {dict get $row netlists}]]]
        set netlists [lmap netlist $netlists {expr {$netlist eq "layout" ? "extracted layout" : $netlist}}]
        lappend run_rows [list $label $commit [dict get $block run] [dict get $report verdict] [join $netlists ", "] [dict get $block count]]
    }
    lappend lines {*}[::rimtune::predict::table "The runs are listed below." \
        {Block Commit Run Verdict Netlists Figures} $run_rows]

    # pins
    lappend lines {*}[heading "2 Pins"]
    lappend lines {*}[pins $::rimtune::datasheet::ldo_pins $option(-ldo_cell) ldo "The pins of the LDO are listed below."]
    lappend lines {*}[pins $::rimtune::datasheet::pierce_pins $option(-pierce_cell) pierce "The pins of the amplifier are listed below."]

    # corners
    lappend lines {*}[heading "3 Corners"]
    set corner_rows {}
    foreach {column block} [list 4 $ldo 5 $pierce] {
        foreach corner [dict get $block config corners] {
            set name [dict get $corner name]
            if {![dict exists $corner_rows $name]} {
                dict set corner_rows $name [list $name [dict get $corner process] [dict get $corner temp] \
                    [dict get {typ typical low low high high} [dict get $corner passive]] "not run" "not run"]
            }
            dict set corner_rows $name [lreplace [dict get $corner_rows $name] $column $column [dict get $corner vdd]]
        }
    }
    lappend lines {*}[wrap "Each row of Sections 4 and 6 holds at every corner of its block below unless its conditions name fewer. VIN of the LDO and VDD of the amplifier are the corner's own unless the conditions sweep them."]
    lappend lines {*}[::rimtune::predict::table "The corners are listed below." \
        {Corner Process "Temperature (C)" Passives "LDO VIN (V)" "Amplifier VDD (V)"} [dict values $corner_rows]]

    # LDO characteristics
    lappend lines {*}[heading "4 LDO Characteristics"]
    lappend lines {*}[wrap "Min and Max are the lowest and highest figures of a row over its corners and conditions. Typ is the figure at tt, 27 C at the point of the worst figure, which is the figure nearest its limit or furthest past it. A stretch row gates nothing."]
    lappend lines {*}[heading "4.1 Specification Rows" -]
    lappend lines {*}[characteristics $ldo specification VIN "The rows of the LDO's specification table are listed below."]
    lappend lines {*}[heading "4.2 Project Rows" -]
    lappend lines {*}[characteristics $ldo project VIN "The rows that the project adds are listed below."]
    lappend lines {*}[heading "4.3 Definitions" -]
    lappend lines {*}[definitions $ldo "Each row's figure is defined below."]
    lappend lines {*}[heading "4.4 VOUT over Mismatch" -]
    set row [row_of $ldo $::rimtune::datasheet::monte_carlo]
    lappend lines {*}[wrap "The row $::rimtune::datasheet::monte_carlo draws [dict get $row samples] mismatch samples with fixed seeds at tt, 27 C at each point. Sigma is the sample standard deviation."]
    lappend lines {*}[::rimtune::predict::table "The figures of VOUT over the samples are listed below." \
        {Conditions Samples "Mean (V)" "Sigma (mV)" "Lowest (V)" "Highest (V)"} [monte_carlo $row VIN]]

    # curves
    lappend lines {*}[heading "5 LDO Typical Curves"]
    if {$option(-tables_only)} {
        lappend lines {*}[wrap "This copy was written from the tables alone (rimtune datasheet -tables_only 1), so it holds no curves and no layout picture."]
    } else {
        lappend lines {*}[wrap "The curves are ngspice runs of the LDO run's extracted netlist at tt, 27 C, beside the corner where the row named with each curve is worst, at that row's worst point. Every plot has runs at points of the sign-off run, and the figure that such a run prints is held to the sign-off run's within 0.2 %."]
        set captions {
            loop       {"Loop Gain" phase_margin "The loop gain and phase from the Tian probe of the loop bench are shown below, at 1 uA and 200 uA."}
            step       {"Load Step" undershoot "VOUT and the load current for a load step from 1 uA to 200 uA and back, with 100 ns edges, are shown below."}
            line_step  {"Line Step" vin_step_peak "VIN and VOUT while VIN rises from 1.8 V to 3.3 V in regulation, as in the vinstep bench, are shown below."}
            psrr       {"Supply Rejection" psrr_10k "The rejection of a VIN ripple against frequency is shown below."}
            vin_sweep  {"VOUT against VIN" vout "VOUT while VIN ramps from 0 V to 3.3 V in 20 ms, with EN tied to VIN and a resistor that draws the load at 1.2 V, is shown below."}
            load_sweep {"VOUT against Load" load_regulation "VOUT at the guarded operating points of the dc bench at loads from 1 uA to 200 uA is shown below."}
            startup    {"Start-up" startup_peak "VIN and VOUT while VIN ramps from 0 V in 10 us with EN tied to it and no load, as in the startup bench, are shown below."}
        }
        set index 0
        dict for {plot caption} $captions {
            incr index
            lassign $caption title row_name text
            set worst [lindex [dict get [row_of $ldo $row_name] worst] 2]
            lassign [dict get $pictures $plot] png words
            if {$worst eq "tt"} {
                set more "The row $row_name is worst at tt itself."
            } else {
                set more "The other corner is $worst, where the row $row_name is worst."
            }
            lappend lines {*}[heading "5.$index $title" -]
            lappend lines {*}[wrap "$text $more The runs are at $words."]
            lappend lines ".. image:: [relative $png $out_folder]" ""
        }
    }

    # amplifier characteristics
    lappend lines {*}[heading "6 Pierce Amplifier Characteristics"]
    lappend lines {*}[wrap "The amplifier's rows are held with the crystal of Crystal Assumptions and read from the osc bench (Pierce Amplifier, Section 3). Min, Typ and Max are taken as for the LDO."]
    lappend lines {*}[heading "6.1 Specification Rows" -]
    lappend lines {*}[characteristics $pierce specification VDD "The rows of the amplifier's specification table are listed below."]
    lappend lines {*}[heading "6.2 Project Rows" -]
    lappend lines {*}[characteristics $pierce project VDD "The rows that the project adds are listed below."]
    lappend lines {*}[heading "6.3 Definitions" -]
    lappend lines {*}[definitions $pierce "Each row's figure is defined below."]

    # layout
    lappend lines {*}[heading "7 Layout"]
    lassign $size width height
    set area [row_of $ldo area]
    set text "The LDO's LEF abstract measures $width um by $height um. The area row takes the bounding box of the layout, [figure [dict get $area greatest]] um2"
    if {$bbox ne ""} {
        lassign $bbox box_width box_height
        append text " ([format %.2f $box_width] um by [format %.2f $box_height] um)"
    }
    lappend lines {*}[wrap "$text. The amplifier has no layout yet."]
    if {!$option(-tables_only)} {
        lappend lines {*}[wrap "The layout that the LDO run signed off ([dict get $ldo config layouts ldo]) is shown below, drawn by KLayout with the kit's layer colours."]
        lappend lines ".. image:: [relative [lindex [dict get $pictures layout] 0] $out_folder]" ""
    }

    # open items
    lappend lines {*}[heading "8 Open Items"]
    lappend lines {*}[wrap "Every row of signoff/pending that concerns the two blocks is an open item, and no release is cut while one stands."]
    lappend lines "The open items are listed below." "" ".. list-table::" "   :header-rows: 1" "   :widths: 30 10 60" "" \
        "   * - Item" "     - Block" "     - Open item"
    foreach item $items {
        lassign $item key block words
        lappend lines "   * - ``$key``" "     - $block" "     - $words"
    }
    lappend lines ""
    if {[dict size $others] > 0} {
        set parts [lmap {words keys} $others {format "%s (%d %s)" $words [llength $keys] [expr {[llength $keys] == 1 ? "row" : "rows"}]}]
        lappend lines {*}[wrap "Rows of signoff/pending that concern neither block are left out, on [alternatives $parts]."]
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

proc ::rimtune::datasheet::run {args} {
    array set option {-ldo build/signoff/ldo -pierce build/signoff/pierce -out doc/datasheet.rst
                      -plots doc/datasheet -work build/datasheet -tables_only 0 -jobs 2 -commit ""
                      -ldo_commit "" -pierce_commit ""
                      -ldo_config signoff/ldo.toml -pierce_config signoff/pierce.toml -pending signoff/pending
                      -ldo_cell cells/ldo.spice -pierce_cell cells/pierce.spice -gds build/ldo/ldo.gds -netlist ""}
    foreach {name value} $args {
        if {![info exists option($name)]} {
            error "datasheet: unknown option '$name'"
        }
        set option($name) $value
    }
    if {[llength $args] % 2} {
        error "datasheet: option '[lindex $args end]' has no value"
    }
    if {$option(-commit) eq ""} {
        error "datasheet: -commit names the commit of the runs"
    }
    foreach block {ldo pierce} {
        if {$option(-${block}_commit) eq ""} {
            set option(-${block}_commit) $option(-commit)
        }
    }
    if {![string is boolean -strict $option(-tables_only)]} {
        error "datasheet: -tables_only takes 0 or 1"
    }
    if {!$option(-tables_only) && $option(-plots) eq ""} {
        error "datasheet: -plots names the prefix of the plots, which a datasheet with curves needs"
    }
    if {$option(-netlist) eq ""} {
        set option(-netlist) [file join $option(-ldo) netlists ldo.spice]
    }

    # runs and their tables
    set ldo [block $option(-ldo_config) $option(-ldo)]
    set pierce [block $option(-pierce_config) $option(-pierce)]
    set size [lef_size [dict get $ldo report] [file join $option(-ldo) report.json]]
    lassign [open_items [read_pending $option(-pending)] [list LDO $ldo amplifier $pierce]] items others

    # curves and the layout picture
    set pictures {}
    set bbox ""
    if {!$option(-tables_only)} {
        if {![file readable $option(-netlist)]} {
            error "datasheet: cannot read the extracted netlist '$option(-netlist)'"
        }
        check_layout $ldo $option(-gds) [file join $option(-ldo) report.json]
        file mkdir $option(-work) [file dirname $option(-plots)]
        set runs [plot_runs $ldo $option(-netlist) $option(-work) $option(-jobs)]
        set pictures [draw $runs $option(-work) $option(-plots)]
        set png $option(-plots)_layout.png
        set bbox [layout_picture $option(-gds) $png $option(-work)]
        dict set pictures layout [list $png ""]
        lassign $bbox width height
        set area [dict get [row_of $ldo area] greatest]
        if {abs($width * $height - $area) > 1e-4 * $area} {
            error "datasheet: the bounding box of $option(-gds) is $width um by $height um, which is not the run's area of $area um2"
        }
    }

    write_text $option(-out) [document [array get option] $ldo $pierce $pictures $size $bbox $items $others]
    puts "datasheet: wrote $option(-out)"
}
