# ==============================================================================
# lib.tcl  Shared helpers of the test files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# deck with kit models, run in its own folder
proc run_deck {deck corner temp args} {
    global root env
    set dir [makeDirectory ngspice_[clock clicks]]
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set header [list \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp $temp" \
        ".include $root/cells/ldo.spice"]
    foreach {name value} $args { lappend header ".param $name=$value" }
    set out [file join $dir run.sp]
    set handle [open $out w]
    puts $handle [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    close $handle
    set status [catch {exec ngspice -b $out 2>@1} output]
    removeDirectory [file tail $dir]
    if {$status || [regexp -line {^Error} $output]} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    return $output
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
