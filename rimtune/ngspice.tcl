# ==============================================================================
# ngspice.tcl  Run folders, parallel runs and numbers of ngspice
# ==============================================================================

namespace eval ::rimtune::ngspice {
    # runner state
    variable queue    {}
    variable decks    {}
    variable results  {}
    variable running  0
    variable finished 0
    variable text
}

# The kit models need the HSPICE compatibility mode, which ngspice takes only
# from a start-up file in the folder it runs in.
proc ::rimtune::ngspice::spiceinit {folder {extra {}}} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    foreach line $extra {
        puts $handle $line
    }
    puts $handle "set ngbehavior=hsa"
    close $handle
}

# Tcl reads a leading zero as octal (010 is 8), so an integer part with a
# leading zero is refused along with hex, nan, inf, blanks and values out of
# range.
proc ::rimtune::ngspice::number {value} {
    expr {[string is double -strict $value]
          && [regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
          && abs(double($value)) <= 1.7976931348623157e308}
}

# ------------------------------------------------------------------------------
# Parallel runs
# ------------------------------------------------------------------------------

# Runs each deck of a dict name -> deck path in the deck's folder, at most
# jobs at once, one thread each, and writes its output beside it as a .log.
# Returns a dict name -> {status output}, where status is 0 or the message of
# a failed exit or start.
proc ::rimtune::ngspice::run_all {decks jobs} {
    variable queue   [dict keys $decks]
    variable results {}
    variable running 0
    set ::rimtune::ngspice::decks $decks
    launch $jobs
    if {$running > 0} {
        vwait ::rimtune::ngspice::finished
    }
    return $results
}

proc ::rimtune::ngspice::launch {jobs} {
    variable queue
    variable decks
    variable results
    variable running
    variable text
    while {$running < $jobs && [llength $queue] > 0} {
        set name  [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set deck  [dict get $decks $name]
        set text($name) ""

        # ngspice reads .spiceinit only from its working folder
        set previous [pwd]
        cd [file dirname $deck]
        set failed [catch {open "|ngspice -b [list [file tail $deck]] 2>@1" r} channel]
        cd $previous
        if {$failed} {
            dict set results $name [list $channel ""]
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::rimtune::ngspice::collect $name $channel $jobs]
        incr running
    }
}

proc ::rimtune::ngspice::collect {name channel jobs} {
    variable decks
    variable results
    variable running
    variable text
    append text($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} {
        set status $message
    }
    set log [open [file rootname [dict get $decks $name]].log w]
    puts -nonewline $log $text($name)
    close $log
    dict set results $name [list $status $text($name)]
    unset text($name)
    incr running -1
    launch $jobs
    if {$running == 0} {
        set ::rimtune::ngspice::finished 1
    }
}

# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

# Copy of a sign-off header without its .param vdd, for decks that set the
# supply themselves
proc ::rimtune::ngspice::header_without_vdd {header path} {
    set handle [open $header]
    set kept {}
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            lappend kept $line
        }
    }
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [join $kept \n]\n
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Report of a batch
# ------------------------------------------------------------------------------

# Lines of a batch of run_all: "NAME ok" and "NAME value VECTOR VALUE" for
# each printed figure, or "NAME failed LOG" with the log's path below
# folder. ngspice can end with status 0 after a failed measure or a bad
# model range, so such a line fails its run too. Returns {lines failures}.
proc ::rimtune::ngspice::report {decks results folder} {
    set hazards {{(?i)^\s*(error|fatal)\M} {(?i)timestep too small} {out of range for \^} {(?i)no such vector}}
    set lines {}
    set failures 0
    set prefix [file normalize $folder]/
    dict for {name deck} $decks {
        lassign [dict get $results $name] status output
        set bad [expr {$status != 0}]
        foreach line [split $output \n] {
            foreach hazard $hazards {
                if {[regexp $hazard $line]} {
                    set bad 1
                }
            }
        }
        if {$bad} {
            set log [file normalize [file rootname $deck].log]
            if {[string first $prefix $log] == 0} {
                set log [string range $log [string length $prefix] end]
            }
            lappend lines "$name failed $log"
            incr failures
            continue
        }
        lappend lines "$name ok"
        foreach line [split $output \n] {
            if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> vector value]} {
                lappend lines "$name value [string tolower $vector] $value"
            }
        }
    }
    return [list $lines $failures]
}
