# ==============================================================================
# spice.tcl  Operating points of the LDO from one ngspice run
# ==============================================================================

package require Tcl 8.6
package require cmdline
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
package provide rimtune::spice 0.1

namespace eval ::rimtune::spice {
    variable ports     {VIN VOUT VSNS VREF EN VSS}
    variable required  {gm gds cgg cgs cgd id}
    variable optional  {gmbs capbd cgso cgdo}

    # limits of a true point, in V
    variable rail_margin     0.1
    variable vout_window     0.05
    variable divider_window  0.05
}

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

proc ::rimtune::spice::operating_points {cell process temp vdd points args} {
    set request [request $cell $process $temp $vdd $points {*}$args]
    set output [run [dict get $request deck] [dict get $request dir] [dict get $request corner]]
    return [collect $request $output]
}

# Operating points of several cells or corners, at most jobs ngspice runs at
# once. requests is a dict name -> {cell process temp vdd points ?options?},
# each run keeping its deck and log in the folder of its -dir option. Returns
# a dict name -> {status value}: 0 and the points, or 1 and the message of a
# failed run or a rejected point.
proc ::rimtune::spice::operating_points_all {requests jobs} {
    set results [batch $requests $jobs]

    # A run with a refused point is solved once more from nodesets on the
    # inner nodes too. They are left out of the first run, because the
    # committed cell's sizing was made without them.
    set again {}
    dict for {name result} $results {
        lassign $result status message
        set arguments [dict get $requests $name]
        if {$status && [string match "*rejected*" $message] && "-inner" ni $arguments} {
            set folder [lindex $arguments [expr {[lsearch -exact $arguments -dir] + 1}]]
            set arguments [lreplace $arguments [lsearch -exact $arguments -dir] [lsearch -exact $arguments -dir]+1]
            dict set again $name [list {*}$arguments -inner -dir ${folder}_inner]
        }
    }
    if {[dict size $again] > 0} {
        dict for {name result} [batch $again $jobs] {
            lassign $result status message
            if {$status} {
                set message "[lindex [dict get $results $name] 1]; with inner nodesets: $message"
            }
            dict set results $name [list $status $message]
        }
    }
    return $results
}

proc ::rimtune::spice::batch {requests jobs} {
    set prepared {}
    set results {}
    set decks {}
    dict for {name arguments} $requests {
        if {[catch {request {*}$arguments} request]} {
            dict set results $name [list 1 $request]
            continue
        }
        if {[dict get $request dir] eq ""} {
            dict set results $name [list 1 "operating_points_all: run $name has no -dir folder"]
            continue
        }
        dict set prepared $name $request
        dict set decks $name [write [dict get $request deck] [dict get $request dir]]
    }
    set runs [::rimtune::ngspice::run_all $decks $jobs]
    dict for {name request} $prepared {
        lassign [dict get $runs $name] status output
        set corner [dict get $request corner]
        set log " (log [file join [dict get $request dir] op.log])"
        if {[catch {
            if {$status ne "0"} {
                error "ngspice failed at $corner ([lindex [split $status \n] 0]) at '[error_line $output]'$log"
            }
            screen $output $corner $log
            collect $request $output
        } value]} {
            dict set results $name [list 1 $value]
        } else {
            dict set results $name [list 0 $value]
        }
    }
    return $results
}

# Checked arguments, the deck and what collect needs to read its output
proc ::rimtune::spice::request {cell process temp vdd points args} {
    set options [options operating_points args {
        {devices.arg {XMA XMB XML1 XML2 XMP XMT XMX1} "devices whose parameters are read"}
        {nodes.arg   {gate rcc tail dtail da nbias} "internal nodes read besides VOUT and fb"}
        {dir.arg     {}   "folder of the deck and its log, kept after the run"}
        {vout.arg    1.2  "VOUT target"}
        {vref.arg    0.6  "reference voltage"}
        {plain            "plain op, without nodeset, shunt or second pass"}
        {passive.arg typ  "corner of the resistors and capacitors: typ, low or high"}
        {inner            "nodesets on the inner nodes as well, as the benches have them"}
    }]
    set target [dict get $options vout]
    set vref   [dict get $options vref]
    set plain  [dict get $options plain]
    set passive [dict get $options passive]
    if {$passive ni {typ low high}} {
        error "operating_points: passive corner '$passive' is not typ, low or high"
    }

    # arguments
    if {![regexp {^[A-Za-z0-9_]+$} $process]} {
        error "operating_points: process corner '$process' is no plain name"
    }
    foreach {name value} [list temperature $temp VDD $vdd -vout $target -vref $vref] {
        if {![::rimtune::ngspice::number $value]} {
            error "operating_points: $name '$value' is no number"
        }
    }
    if {$target <= 0 || $vdd <= 0} {
        error "operating_points: VDD $vdd V and VOUT target $target V must be above 0"
    }
    if {[llength $points] == 0} {
        error "operating_points: no load points"
    }
    foreach point $points {
        if {![::rimtune::ngspice::number $point] || $point < 0} {
            error "operating_points: load point '$point' is no current of at least 0 A"
        }
    }
    if {[llength [lsort -unique -real $points]] != [llength $points]} {
        error "operating_points: a load point is listed twice in '$points'"
    }

    # devices and nodes of the cell
    set netlist [read_cell $cell]
    set models {}
    foreach device [dict get $options devices] {
        set model [model_of $netlist $cell $device]
        dict set models $device $model
    }
    set nodes [list fb]
    foreach node [dict get $options nodes] {
        if {$node ni $nodes} {
            lappend nodes $node
        }
    }
    foreach node $nodes {
        if {[string tolower $node] ni [dict get $netlist nodes]} {
            error "operating_points: node $node is no internal net of subckt ldo in $cell"
        }
    }

    # Rc copy and MiM unit, so that the model takes them at the corner
    set replica [replica_of $cell]

    set corner "$process, $temp C, VDD $vdd V"
    if {$passive ne "typ"} {
        set corner "$process, passives $passive, $temp C, VDD $vdd V"
    }
    set inner {}
    if {[dict get $options inner]} {
        set inner [inner_nodesets $netlist $vdd $vref]
    }
    set deck [deck $cell $process $temp $vdd $points $models $nodes $target $vref $plain $passive $replica $inner]
    return [dict create deck $deck dir [dict get $options dir] corner $corner points $points \
        models $models nodes $nodes replica $replica vdd $vdd target $target vref $vref]
}

# Points of one run's output, each checked before any device is read
proc ::rimtune::spice::collect {request output} {
    variable required
    variable optional
    dict with request {}
    set result {}
    set index 0
    foreach point $points {
        incr index
        set names [dict create VOUT [node_vector $index VOUT]]
        foreach node $nodes {
            dict set names $node [node_vector $index $node]
        }
        set values [parse $output [dict values $names]]
        set voltages {}
        dict for {node vector} $names {
            dict set voltages $node [dict get $values $vector]
        }
        check_point $corner $point $vdd $voltages -vout $target -vref $vref
        set supply [expr {-[dict get [parse $output [list vin$index#branch]] vin$index#branch]}]

        # device parameters
        set parameters {}
        dict for {device model} $models {
            set vectors {}
            foreach parameter $required {
                dict set vectors $parameter [device_vector $index $device $model $parameter]
            }
            set values [parse $output [dict values $vectors]]
            foreach parameter $optional {
                set vector [device_vector $index $device $model $parameter]
                try {
                    set values [dict merge $values [parse $output [list $vector]]]
                    dict set vectors $parameter $vector
                } trap {RIMTUNE SPICE MISSING} {} {}
            }
            dict for {parameter vector} $vectors {
                dict set parameters $device $parameter [dict get $values $vector]
            }
        }
        # passives at the corner: divider half, Rc and the MiM unit
        # A copy that carries no current is a broken deck, not a passive to
        # leave to the kit equations.
        set passives {}
        set divider [expr {abs([dict get [parse $output [list vsns$index#branch]] vsns$index#branch])}]
        if {$divider == 0} {
            error "operating_points: no current through the divider at $corner, load $point A"
        }
        dict set passives rhalf [expr {[dict get $voltages VOUT] / $divider / 2}]
        if {[dict exists $replica rc]} {
            set current [expr {abs([dict get [parse $output {vrcr#branch}] vrcr#branch])}]
            if {$current == 0} {
                error "operating_points: no current through the copy of Rc at $corner"
            }
            dict set passives rc [expr {0.1 / $current}]
        }
        if {[dict exists $replica mim]} {
            set vector "@c.xpoint$index.[dict get $replica mim].c1\[capacitance\]"
            dict set passives cunit [dict get [parse $output [list $vector]] $vector]
        }
        dict set result $point [dict create nodes $voltages supply $supply devices $parameters passives $passives]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Point check
# ------------------------------------------------------------------------------

# Rejects a point with a node off the rails (the worst such node is named),
# VOUT off its target, or fb off the divider's share of VOUT.
proc ::rimtune::spice::check_point {corner point vdd nodes args} {
    variable rail_margin
    variable vout_window
    variable divider_window
    set options [options check_point args {
        {vout.arg 1.2 "VOUT target"}
        {vref.arg 0.6 "reference voltage"}
    }]
    set target [dict get $options vout]
    set vref   [dict get $options vref]
    set where  "operating point at $corner, load $point A rejected"

    # rails
    set worst  {}
    set excess $rail_margin
    dict for {node value} $nodes {
        set off [expr {max(-$value, $value - $vdd)}]
        if {$off > $excess} {
            set worst  $node
            set excess $off
        }
    }
    if {$worst ne {}} {
        error "$where: node $worst at [dict get $nodes $worst] V is more than\
               $rail_margin V off the rails 0 and $vdd V"
    }

    # target
    if {![dict exists $nodes VOUT]} {
        error "$where: no VOUT among the nodes"
    }
    set vout [dict get $nodes VOUT]
    if {abs($vout - $target) > $vout_window} {
        error "$where: node VOUT at $vout V is more than\
               [format %g [expr {1000 * $vout_window}]] mV from $target V"
    }

    # divider
    if {[dict exists $nodes fb]} {
        set fb    [dict get $nodes fb]
        set share [expr {$vout * $vref / $target}]
        if {abs($fb - $share) > $divider_window} {
            error "$where: node fb at $fb V is more than\
                   [format %g [expr {1000 * $divider_window}]] mV from the\
                   divider's [format %.4g $share] V"
        }
    }
    return {}
}

# ------------------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------------------

# ngspice prints each vector as "name = value" and keeps the case it was
# asked with, so names are matched without regard to case.
proc ::rimtune::spice::parse {text names} {
    set printed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $printed $name] && [dict get $printed $name] ne $value} {
                error "vector $name is printed twice, as [dict get $printed $name] and $value"
            }
            dict set printed $name $value
        }
    }

    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $printed $key]} {
            return -code error -errorcode {RIMTUNE SPICE MISSING} \
                "vector $name is missing from the ngspice output"
        }
        set value [dict get $printed $key]
        if {![::rimtune::ngspice::number $value]} {
            return -code error -errorcode {RIMTUNE SPICE GARBLED} \
                "vector $name reads '$value', which is no number"
        }
        dict set result $name $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Cell netlist
# ------------------------------------------------------------------------------

# Reads subckt ldo of a netlist. Returns a dict with devices (upper-case
# name -> model) and nodes (the internal nets, lower case).
proc ::rimtune::spice::read_cell {cell} {
    variable ports
    if {[catch {
        set handle [open $cell]
        set text [read $handle]
        close $handle
    } message]} {
        error "operating_points: cell netlist $cell cannot be read: [lindex [split $message \n] 0]"
    }

    # continuation lines joined, comments dropped
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line {} line
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside  0
    set found   0
    set devices {}
    set nets    {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "ldo"} {
                set declared {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend declared [string toupper $word]
                }
                if {$declared ne $ports} {
                    error "operating_points: subckt ldo in $cell has ports\
                           '[join $declared]', not '[join $ports]'"
                }
                set inside 1
                set found  1
            }
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        set terms {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend terms $word
            }
        }
        if {[string index $first 0] eq "x" && [llength $terms] >= 2} {
            dict set devices [string toupper [lindex $words 0]] [string tolower [lindex $terms end]]
            set terms [lrange $terms 0 end-1]
        } elseif {[string index $first 0] in {i v r c}} {
            set terms [lrange $terms 0 1]
        } else {
            set terms {}
        }
        foreach term $terms {
            set term [string tolower $term]
            if {[string toupper $term] ni $ports && $term ni $nets} {
                lappend nets $term
            }
        }
    }
    if {!$found} {
        error "operating_points: no subckt ldo in $cell"
    }
    return [dict create devices $devices nodes $nets]
}

# Rc (XRC) and the first Cc unit (XCC1) of a cell, where it has them
proc ::rimtune::spice::replica_of {cell} {
    set handle [open $cell]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {$name eq "XRC" && [llength $words] >= 5} {
            set model [lindex $words 4]
            foreach word [lrange $words 5 end] {
                if {[regexp -nocase {^(w|l)=(\S+)$} $word -> key value]} {
                    dict set result rc_[string tolower $key] $value
                }
            }
            if {[dict exists $result rc_w] && [dict exists $result rc_l]} {
                dict set result rc $model
            }
        }
        if {$name eq "XCC1" && [string match -nocase *cap_mim* [lindex $words 3]]} {
            dict set result mim xcc1
        }
    }
    return $result
}

proc ::rimtune::spice::model_of {netlist cell device} {
    set key [string toupper $device]
    if {![dict exists $netlist devices $key]} {
        error "operating_points: device $device is not in subckt ldo of $cell"
    }
    set model [dict get $netlist devices $key]
    if {![string match *fet* $model]} {
        error "operating_points: device $device of $cell is a $model, no MOSFET"
    }
    return $model
}

# Start levels of the inner nodes that the cell has, as the benches set
# them, with the gate stage near VIN less a volt and the clamp off
proc ::rimtune::spice::inner_nodesets {netlist vdd vref} {
    set levels [list \
        gate  [expr {$vdd - 1}]   rcc   [expr {$vdd - 1}]   da    [expr {$vdd - 1}] \
        tail  [expr {$vref - 0.15}] dtail [expr {$vref - 0.15}] kout  $vdd \
        kmid  $vdd                kss   $vdd              ksh   0 \
        kd    [expr {$vdd - 1.1}] ktail [expr {$vref - 0.23}] kg    0.85]
    set result {}
    foreach {node level} $levels {
        if {$node in [dict get $netlist nodes]} {
            lappend result $node [format %.6g $level]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::rimtune::spice::node_vector {index node} {
    if {$node eq "VOUT"} {
        return "v(vout$index)"
    }
    return "v(xpoint$index.[string tolower $node])"
}

# A kit MOSFET is a subckt around one BSIM4 element named m plus the model.
proc ::rimtune::spice::device_vector {index device model parameter} {
    return "@m.xpoint$index.[string tolower $device].m$model\[$parameter\]"
}

# The kit's combined library has sections for the transistor corners only;
# a low or high passive corner takes the same files with the passives'
# parameters and models of that corner in place of the typical ones.
proc ::rimtune::spice::library_lines {library process passive} {
    if {$passive eq "typ"} {
        return [list ".lib $library $process"]
    }
    set folder [file dirname $library]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$passive.spice \
                      continuous/parameters_cap_$passive.spice continuous/models_global.spice \
                      continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
                      continuous/models_resistors.spice continuous/models_capacitors.spice \
                      corners/$process.spice corners/$process/specialized_cells.spice \
                      rescap/res_${passive}__cap_$passive.spice rescap/res_${passive}__cap_${passive}__lin.spice] {
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "operating_points: no kit file $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

proc ::rimtune::spice::deck {cell process temp vdd points models nodes target vref plain {passive typ} {replica {}} {inner {}}} {
    global env
    variable required
    variable optional
    variable rail_margin
    variable vout_window
    variable divider_window
    if {![info exists env(PDK_ROOT)]} {
        error "operating_points: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "operating_points: no model library at $library"
    }
    set share [expr {$vref / $target}]

    set lines [list \
        "Operating points of ldo, written by rimtune" \
        "* $process, $temp C, VDD $vdd V, loads [join $points {, }] A" \
        "" \
        {*}[library_lines $library $process $passive] \
        ".temp $temp" \
        ".include [file normalize $cell]"]
    if {!$plain} {
        # The shunt keeps Newton iterates of res_xhigh_po finite and draws
        # at most 33 pA at 3.3 V.
        lappend lines "" ".options rshunt=1e11"
    }

    # Rc copy at 0.1 V
    if {[dict exists $replica rc]} {
        lappend lines "" "Vrcr prc 0 0.1" \
            "XRCR prc 0 0 [dict get $replica rc] w=[dict get $replica rc_w] l=[dict get $replica rc_l]"
    }

    # one regulator per load point
    set index 0
    foreach point $points {
        incr index
        lappend lines "" "* load $point A" \
            [format "%-8s %-8s %-8s %s" Vin$index  vin$index  0         $vdd] \
            [format "%-8s %-8s %-8s %s" Vref$index vref$index 0         $vref] \
            [format "%-8s %-8s %-8s %s" Vsns$index vout$index vsns$index 0] \
            [format "%-8s %-8s %-8s %s" Iload$index vout$index 0        $point] \
            [format "%-8s %-8s %-8s %-8s %-8s %-8s %-8s %s" Xpoint$index \
                 vin$index vout$index vsns$index vref$index vin$index 0 ldo]
        if {!$plain} {
            set line ".nodeset v(vout$index)=$target v(vsns$index)=$target v(xpoint$index.fb)=$vref"
            foreach {node level} $inner {
                append line " v(xpoint$index.$node)=$level"
            }
            lappend lines $line
        }
    }

    # guarded operating point
    lappend lines "" ".control"
    if {$plain} {
        lappend lines "op"
    } else {
        lappend lines \
            "* A point off the rails, off its target or off the divider is solved" \
            "* again by source stepping alone, without the Newton start and the gmin" \
            "* stepping that can reach the false solutions of res_xhigh_po, then" \
            "* with a larger gmin, by gmin stepping and by finer source stepping." \
            "* Each solve starts from the state that the one before left." \
            "let attempt = 1" \
            "repeat 6" \
            "  if attempt eq 2" \
            "    echo \"note: operating point rejected, found again by source stepping\"" \
            "    option noopiter" \
            "    option gminsteps=0" \
            "  end" \
            "  if attempt eq 3" \
            "    echo \"note: operating point rejected, found again with gmin at 1e-10\"" \
            "    option gmin=1e-10" \
            "  end" \
            "  if attempt eq 4" \
            "    echo \"note: operating point rejected, found again with gmin at 1e-11\"" \
            "    option gmin=1e-11" \
            "  end" \
            "  if attempt eq 5" \
            "    echo \"note: operating point rejected, found again by gmin stepping\"" \
            "    option gmin=1e-12" \
            "    option gminsteps=100" \
            "  end" \
            "  if attempt eq 6" \
            "    echo \"note: operating point rejected, found again by finer source stepping\"" \
            "    option gminsteps=0" \
            "    option srcsteps=1000" \
            "  end" \
            "  op" \
            "  let bad = 0" \
            "  let rails = $vdd + $rail_margin"
        for {set i 1} {$i <= [llength $points]} {incr i} {
            set vout [node_vector $i VOUT]
            set fb   [node_vector $i fb]
            lappend lines \
                "  let bad = bad | (abs($vout - $target) gt $vout_window) | (abs($fb - $share * $vout) gt $divider_window)"
            foreach node [concat VOUT $nodes] {
                set vector [node_vector $i $node]
                lappend lines "  let bad = bad | ($vector lt -$rail_margin) | ($vector gt rails)"
            }
        }
        lappend lines \
            "  if bad eq 0" \
            "    break" \
            "  end" \
            "  let attempt = attempt + 1" \
            "end"
    }

    # printout
    # Optional parameters are printed one by one, so that one the model
    # lacks costs only its own line.
    for {set i 1} {$i <= [llength $points]} {incr i} {
        set vectors {}
        foreach node [concat VOUT $nodes] {
            lappend vectors [node_vector $i $node]
        }
        lappend lines "print [join $vectors]" "print vin$i#branch" "print vsns$i#branch"
        if {[dict exists $replica mim]} {
            lappend lines "print @c.xpoint$i.[dict get $replica mim].c1\[capacitance\]"
        }
        dict for {device model} $models {
            set vectors {}
            foreach parameter $required {
                lappend vectors [device_vector $i $device $model $parameter]
            }
            lappend lines "print [join $vectors]"
            foreach parameter $optional {
                lappend lines "print [device_vector $i $device $model $parameter]"
            }
        }
    }
    if {[dict exists $replica rc]} {
        lappend lines "print vrcr#branch"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc ::rimtune::spice::run {deck dir corner} {
    set keep [expr {$dir ne ""}]
    if {!$keep} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set dir [file join $base rimtune_op_[pid]_[clock clicks]]
    }
    write $deck $dir

    set previous [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b op.sp 2>@1} output details]
    } finally {
        cd $previous
    }
    set handle [open [file join $dir op.log] w]
    puts -nonewline $handle $output
    close $handle
    if {!$keep} {
        file delete -force $dir
    }

    # crash and error lines
    set log [expr {$keep ? " (log [file join $dir op.log])" : ""}]
    if {$status} {
        lassign [dict get $details -errorcode] kind - code
        regsub {\n?child (process exited abnormally|killed: .*)$} $output {} output
        set last [error_line $output]
        switch -- $kind {
            CHILDSTATUS { error "ngspice failed at $corner with exit status $code at '$last'$log" }
            CHILDKILLED { error "ngspice crashed at $corner on signal $code at '$last'$log" }
            NONE        {}
            default     { error "ngspice could not run at $corner: [lindex [split $output \n] 0]" }
        }
    }
    screen $output $corner $log
    return $output
}

# first error line of a failed run, or its last line
proc ::rimtune::spice::error_line {output} {
    set lines [lsearch -all -inline -not [split $output \n] {}]
    set last [lindex [lsearch -all -inline -regexp -nocase $lines {^\s*error\M}] 0]
    if {$last eq ""} {
        set last [lindex $lines end]
    }
    return [string trim $last]
}

# deck and start-up file in a run folder; returns the deck's path
proc ::rimtune::spice::write {deck dir} {
    file mkdir $dir
    ::rimtune::ngspice::spiceinit $dir
    set path [file join $dir op.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return $path
}

# error lines of a run, but for the optional parameters a model may lack
proc ::rimtune::spice::screen {output corner log} {
    variable optional
    set tolerated [format {^Error: no such parameter (%s)\.$} [join $optional |]]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line] && ![regexp $tolerated $line]} {
            error "ngspice reports at $corner: $line$log"
        }
    }
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

# cmdline reports a bad option with its whole usage text, which is cut here
# to one line.
proc ::rimtune::spice::options {command arguments spec} {
    upvar 1 $arguments list
    if {[catch {::cmdline::getoptions list $spec} options]} {
        set known {}
        foreach row $spec {
            lappend known -[lindex [split [lindex $row 0] .] 0]
        }
        error "$command: bad option in '[join $list]', the options are [join $known {, }]"
    }
    if {[llength $list] > 0} {
        error "$command: unexpected arguments '[join $list]'"
    }
    return $options
}
