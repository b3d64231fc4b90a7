# ==============================================================================
# all.tcl  Runs every tcltest file and totals the results
# ==============================================================================

set testdir [file dirname [file normalize [info script]]]
set root    [file dirname $testdir]
cd $root

# listed misses
set misses {}
set missfile [file join $testdir misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set passed 0
set failed 0
set unlisted {}
set fixed {}
foreach file [lsort [glob -directory $testdir *.test]] {
    set name [file tail $file]
    if {[catch {exec tclsh $file 2>@1} output]} {
        # tcltest exits 0 even on failures, so an error here is a crash
        if {![regexp {Total\s+\d+} $output]} {
            puts $output
            puts "$name: did not finish"
            incr failed
            lappend unlisted $name
            continue
        }
    }
    puts [string trimright $output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary"
        incr failed
        lappend unlisted $name
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip skipped, which counts as failed"
        incr failed $skip
        lappend unlisted "$name (skipped)"
    }
    incr passed $pass
    incr failed $fail
    foreach {-> test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$test ni $misses} { lappend unlisted $test }
    }
    foreach test $misses {
        if {[regexp "\\+\\+\\+\\+ $test PASSED" $output]} { lappend fixed $test }
    }
}

# summary
foreach test $misses { if {$test ni $fixed} { puts "listed miss: $test" } }
foreach test $fixed { puts "listed miss now passes, remove it from tests/misses: $test" }
foreach test $unlisted { puts "unlisted failure: $test" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] + [llength $fixed] > 0}]
