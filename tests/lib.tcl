# ==============================================================================
# lib.tcl  Shared helpers of the test files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# deck with kit models and a cell, run in its own folder; returns {status output}
proc run_deck_on {cell deck corner temp args} {
    global env
    set dir [makeDirectory ngspice_[clock clicks]]
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set header [list \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp $temp" \
        ".include [file normalize $cell]"]
    foreach {name value} $args { lappend header ".param $name=$value" }
    set out [file join $dir run.sp]
    set handle [open $out w]
    puts $handle [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    close $handle
    set status [catch {exec ngspice -b $out 2>@1} output]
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
            if {![string is double -strict $value]} {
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
