# ==============================================================================
# lib.tcl  Shared helpers of the test files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root rimtune ngspice.tcl]

# Deck with kit models and a cell, run in its own folder under the same
# start-up file as the sizing runs; returns {status output}. The parameters
# go last, because ngspice keeps the last value of a parameter and the deck
# sets its own defaults, and $ROOT names the project as it does under signoff.
proc run_deck_on {cell deck corner temp args} {
    global env
    set header [list \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp $temp" \
        ".include [file normalize $cell]"]
    return [run_with_header $header $deck $args]
}

# Deck on a cell at one mismatch sample, with the header that signoff writes
# for a sample: the continuous models with the mismatch switch on and the
# sample's seed. Returns {status output}.
proc run_sample_on {cell deck process temp seed args} {
    global env
    set kit $env(PDK_ROOT)/sky130A/libs.tech/combined
    set header [list ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1" \
        ".include $kit/continuous/parameters_fet_$process.spice" \
        ".include $kit/continuous/parameters_res_nom.spice" \
        ".include $kit/continuous/parameters_cap_nom.spice"]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend header ".include $kit/continuous/models_$part.spice"
    }
    lappend header ".include $kit/corners/$process.spice" ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/res_typical__cap_typical.spice" ".include $kit/rescap/res_typical__cap_typical__lin.spice" \
        ".option seed=$seed" ".temp $temp" ".include [file normalize $cell]"
    return [run_with_header $header $deck $args]
}

# deck after its title line and the header, with the parameters before .end
proc run_with_header {header deck parameters} {
    global root
    set dir [makeDirectory ngspice_[clock clicks]]
    set handle [open $deck]
    set lines [split [string map [list {$ROOT} $root] [read $handle]] \n]
    close $handle
    set body [lrange $lines 1 end]
    set last [lsearch -regexp -nocase [lreverse $body] {^\s*\.end\s*$}]
    if {$last < 0} { error "$deck has no .end line" }
    set last [expr {[llength $body] - 1 - $last}]
    foreach {name value} $parameters { set body [linsert $body $last ".param $name=$value"] }
    set out [file join $dir run.sp]
    set handle [open $out w]
    puts $handle [join [concat [lrange $lines 0 0] $header $body] \n]
    close $handle
    ::rimtune::ngspice::spiceinit $dir
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    removeDirectory [file tail $dir]
    return [list $status $output]
}

# deck on the committed cell, which must run without an error
proc run_deck {deck corner temp args} {
    global root
    lassign [run_deck_on [file join $root cells ldo.spice] $deck $corner $temp {*}$args] status output
    if {$status || [regexp -line {^Error} $output]} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    return $output
}

# copy of the committed cell with a patch of tests/faults applied
proc patched_cell {patch} {
    global root
    set dir [makeDirectory patched_[clock clicks]]
    file mkdir [file join $dir cells]
    file copy [file join $root cells ldo.spice] [file join $dir cells ldo.spice]
    exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]
    return [file join $dir cells ldo.spice]
}

# name = number lines into a dict, refusing anything garbled
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![::rimtune::ngspice::number $value]} {
                error "garbled figure $name = $value"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc figure {output name} {
    set all [figures $output]
    if {![dict exists $all $name]} { error "figure $name missing" }
    return [dict get $all $name]
}
