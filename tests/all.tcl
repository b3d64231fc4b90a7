# ==============================================================================
# all.tcl  Runs every tcltest file and totals the results
# ==============================================================================

set testdir [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set testdir [file normalize [lindex $argv 0]]
}
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# name -> reason of each line of the misses file
set misses {}
set problems {}
set missfile [file join $testdir misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> test reason]} {
            lappend problems "line $number of $missfile gives no reason for [lindex [split $line] 0]"
            continue
        }
        if {[dict exists $misses $test]} {
            lappend problems "line $number of $missfile lists $test again"
            continue
        }
        dict set misses $test $reason
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

set files [lsort [glob -nocomplain -directory $testdir *.test]]
if {[llength $files] == 0} {
    puts "no .test file in $testdir"
    exit 1
}

set passed 0
set failed 0
set listed 0
set ran {}
set unlisted {}
foreach file $files {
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
    foreach {-> test} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $output] {
        dict set ran $test passed
    }
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    if {[llength $names] / 2 != $fail} {
        puts "$name: $fail failed, but [expr {[llength $names] / 2}] failures are named"
        incr failed $fail
        lappend unlisted $name
        continue
    }
    foreach {-> test} $names {
        dict set ran $test failed
        if {[dict exists $misses $test]} {
            incr listed
        } else {
            incr failed
            lappend unlisted $test
        }
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

# A listed miss must still exist and still fail.
dict for {test reason} $misses {
    if {![dict exists $ran $test]} {
        lappend problems "listed miss $test is in no test that ran"
    } elseif {[dict get $ran $test] eq "passed"} {
        lappend problems "listed miss $test now passes, remove it from the misses file"
    } else {
        puts "listed miss: $test  $reason"
    }
}
foreach test $unlisted { puts "unlisted failure: $test" }
foreach problem $problems { puts "misses file: $problem" }
puts "$passed passed, $failed failed, $listed listed misses"
exit [expr {[llength $unlisted] + [llength $problems] > 0}]
