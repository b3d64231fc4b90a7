# ==============================================================================
# budget.tcl  Run counts and seconds of each bench of a sign-off run
# ==============================================================================

# A run's time is taken from its deck, written when the run starts, to its
# log, closed when ngspice ends. Tcl gives whole seconds, so stat is asked.
set spec [lindex $argv 0]
if {$spec eq "" || ![file isdirectory $spec]} {
    puts stderr "budget.tcl: no sign-off spec folder '$spec'"
    exit 1
}

set total_runs 0
set total_seconds 0.0
puts [format "%-10s %6s %9s %9s" bench runs seconds "per run"]
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set runs 0
    set seconds 0.0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set deck [file join $run run.sp]
        set log  [file join $run run.log]
        if {![file exists $deck] || ![file exists $log]} {
            puts stderr "budget.tcl: $run has no deck or no log"
            exit 1
        }
        set seconds [expr {$seconds + [exec stat -c %.9Y $log] - [exec stat -c %.9Y $deck]}]
        incr runs
    }
    if {$runs == 0} continue
    puts [format "%-10s %6d %9.0f %9.1f" [file tail $bench] $runs $seconds [expr {$seconds / $runs}]]
    incr total_runs $runs
    set total_seconds [expr {$total_seconds + $seconds}]
}
puts [format "%-10s %6d %9.0f" total $total_runs $total_seconds]
