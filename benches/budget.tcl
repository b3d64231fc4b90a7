# ==============================================================================
# budget.tcl  Run counts and seconds of each bench of a sign-off run
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] rimtune ngspice.tcl]

# A run's time is taken from its deck, written when the run starts, to its
# log, closed when ngspice ends. Tcl gives whole seconds, so stat is asked.
set spec [lindex $argv 0]
if {$spec eq "" || ![file isdirectory $spec]} {
    puts stderr "budget.tcl: no sign-off spec folder '$spec'"
    exit 1
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Log lines that make a run's results worthless, as signoff reads them. A
# failed measure is not one of them, because signoff reports it against its
# row.
set hazards {
    {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)}
    {^\s*error:}
    {simulation\(s\) aborted}
    {interrupted due to error}
    {(?i)timestep too small}
}
set failed_measure {(?i)^\s*(error: measure\s|\.?meas(ure)?\s+\w+\s+\S+.*failed!)}

proc modified {path} {
    if {[catch {exec stat -c %.9Y $path} time]} {
        error "stat failed on $path: [lindex [split $time \n] 0]"
    }
    set time [string trim $time]
    if {![::rimtune::ngspice::number $time]} {
        error "stat gives '$time' for $path"
    }
    return $time
}

# why a run failed, or nothing
proc run_failure {log} {
    global hazards failed_measure
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp $failed_measure $line]} {
            continue
        }
        foreach pattern $hazards {
            if {[regexp $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    if {![regexp -line {^Doing analysis at TEMP} $text]} {
        return "ran no analysis"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

set failures {}
set total_runs 0
set total_seconds 0.0
set benches [lsort [glob -nocomplain -type d -directory $spec *]]
if {[llength $benches] == 0} {
    puts stderr "budget.tcl: no bench folder in $spec"
    exit 1
}
puts [format "%-10s %6s %9s %9s" bench runs seconds "per run"]
foreach bench $benches {
    set runs 0
    set seconds 0.0
    set folders [lsort [glob -nocomplain -type d -directory $bench *]]
    if {[llength $folders] == 0} {
        lappend failures "bench folder $bench holds no runs"
        continue
    }
    foreach run $folders {
        set deck [file join $run run.sp]
        set log  [file join $run run.log]
        if {![file exists $deck] || ![file exists $log]} {
            lappend failures "$run has no deck or no log"
            continue
        }
        if {[catch {expr {[modified $log] - [modified $deck]}} duration]} {
            lappend failures $duration
            continue
        }
        if {$duration < 0} {
            lappend failures "$run has a log older than its deck"
            continue
        }
        set reason [run_failure $log]
        if {$reason ne ""} {
            lappend failures "$run failed: $reason"
        }
        set seconds [expr {$seconds + $duration}]
        incr runs
    }
    if {$runs > 0} {
        puts [format "%-10s %6d %9.0f %9.1f" [file tail $bench] $runs $seconds [expr {$seconds / $runs}]]
    }
    incr total_runs $runs
    set total_seconds [expr {$total_seconds + $seconds}]
}
puts [format "%-10s %6d %9.0f" total $total_runs $total_seconds]

foreach failure $failures {
    puts stderr "budget.tcl: $failure"
}
exit [expr {[llength $failures] > 0}]
