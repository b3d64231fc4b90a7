# ==============================================================================
# pierce_bias_startup.tcl  Start-up of the Pierce bias at -40 C
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
lappend auto_path $root
package require rimtune

set output [file join $root build study pierce_bias_startup]
set jobs   [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set crystal [::rimtune::crystal::read specs/crystal_7pf.tcl]
set vdds [list [dict get $crystal vdd_min] [dict get $crystal vdd_max]]

file delete -force $output
file mkdir $output
set lines [split [::rimtune::predict::read_text [file join $here pierce_bias_startup.sp]] \n]
set decks {}
foreach {name process temp passive} [::rimtune::pierce::corners] {
    foreach vdd $vdds {
        set folder [file join $output $name,$vdd]
        file mkdir $folder
        ::rimtune::ngspice::spiceinit $folder
        set header [::rimtune::spice::library_lines $library $process $passive]
        lappend header ".temp $temp" ".include [file normalize cells/pierce.spice]" ".param vdd=$vdd"
        set handle [open [file join $folder deck.sp] w]
        puts $handle [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
        close $handle
        dict set decks $name,$vdd [file join $folder deck.sp]
    }
}
set results [::rimtune::ngspice::run_all $decks $jobs]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set failed 0
dict for {where deck} $decks {
    lassign [dict get $results $where] status text
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set names {ramp_na ramp_t90_us off_na edge_na edge_t90_us}
    set missing [lmap name $names {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {$status ne "0" || [llength $missing] > 0} {
        puts "$where: failed or without [join $missing {, }], see [file rootname $deck].log"
        incr failed
        continue
    }
    puts [format "%-20s ramp %.1f nA (90 %% at %.1f us), off %.3f nA, enable edge %.1f nA (90 %% after %.1f us)" \
        $where {*}[lmap name $names {dict get $found $name}]]
}
exit [expr {$failed > 0}]
