# ==============================================================================
# sequencer.test  Testbench, lint, synthesis and planted faults of the sequencer
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Testbench on one copy of the sequencer, with iverilog options given;
# returns {status output seconds}. vvp runs under a time limit of its own,
# so a watchdog that fails to fire ends as status 124 rather than a hang.
proc run_testbench {rtl args} {
    global root
    set dir [makeDirectory sequencer_[clock clicks]]
    set image [file join $dir sequencer_tb.vvp]
    exec iverilog -g2012 {*}$args -o $image $rtl [file join $root verif sequencer_tb.v] 2>@1
    set begin [clock milliseconds]
    set status [catch {exec timeout 300 vvp -n $image 2>@1} output]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    removeDirectory [file tail $dir]
    if {$status} {
        set status [lindex $::errorCode 2]
    }
    return [list $status $output $seconds]
}

# Last line that the testbench printed, ahead of the two lines of $fatal
proc verdict {output} {
    set lines [split [string trim $output] \n]
    set fatal [lsearch -regexp $lines {^FATAL: }]
    if {$fatal >= 0} {
        set lines [lrange $lines 0 [expr {$fatal - 1}]]
    }
    return [lindex $lines end]
}

# copy of rtl/ with a patch of tests/faults applied, returns the copied file
proc patched_sequencer {patch} {
    global root
    set dir [makeDirectory sequencer_[file rootname $patch]]
    file mkdir [file join $dir rtl]
    file copy -force [file join $root rtl sequencer.v] [file join $dir rtl sequencer.v]
    exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]
    return [file join $dir rtl sequencer.v]
}

# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

test sequencer_testbench {every case of the testbench passes and vvp exits 0} -body {
    lassign [run_testbench rtl/sequencer.v] status output seconds
    puts $output
    puts "sequencer testbench: vvp took $seconds s"
    list $status [verdict $output] [llength [regexp -all -line -inline {^case \S+: pass$} $output]] \
        [regexp -line {FAIL} $output]
} -result {0 PASS 18 0}

# ------------------------------------------------------------------------------
# Lint and synthesis
# ------------------------------------------------------------------------------

test sequencer_lint {Verilator lints the sequencer with -Wall and no warning} -body {
    set status [catch {exec verilator --lint-only -Wall rtl/sequencer.v 2>@1} output]
    list $status [regexp -all -line {^%(Warning|Error)} $output]
} -result {0 0}

test sequencer_synthesis {Yosys maps the sequencer without a latch, every flip-flop reset asynchronously} -body {
    set dir [makeDirectory sequencer_synthesis]
    set log [file join $dir yosys.log]
    exec yosys -q -l $log -p "read_verilog rtl/sequencer.v; synth -top sequencer; stat" 2>@1
    set text [read_text $log]
    removeDirectory [file tail $dir]
    set stat [string range $text [string last "=== sequencer ===" $text] end]
    if {![regexp -line {^\s*(\d+) cells$} $stat -> cells]} {
        error "sequencer: no cell count in the Yosys log"
    }
    set flops 0
    set others {}
    foreach {-> count type} [regexp -all -line -inline {^\s*(\d+)\s+(\$\S+)$} $stat] {
        puts [format "sequencer synthesis: %5d  %s" $count $type]
        if {[string match {*DFF*} $type]} {
            incr flops $count
            if {![regexp {^\$_DFFE?_[NP][NP][01][NP]?_$} $type]} { lappend others $type }
        }
    }
    puts "sequencer synthesis: $cells cells, $flops flip-flops"
    list [regexp -line {^Latch inferred} $text] [regexp -nocase {dlatch} $stat] \
        [regexp -all -line {^Warning} $text] $others [expr {$cells > 0 && $flops > 0}]
} -result {0 0 0 {} 1}

# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

test sequencer_fault_no_deglitch {pg taken without the deglitch fails the testbench} -body {
    set rtl [patched_sequencer sequencer_no_deglitch.patch]
    lassign [run_testbench $rtl] status output
    removeDirectory [file tail [file dirname [file dirname $rtl]]]
    list [expr {$status == 1}] [regexp {^FAIL \d+ checks failed$} [verdict $output]] \
        [regexp -line {^case pg_short_wait: FAIL} $output] [regexp -line {^case pg_glitch_ready: FAIL} $output]
} -result {1 1 1 1}

test sequencer_fault_drop_osc_en {osc_en dropped with pg in READY fails the testbench} -body {
    set rtl [patched_sequencer sequencer_drop_osc_en.patch]
    lassign [run_testbench $rtl] status output
    removeDirectory [file tail [file dirname [file dirname $rtl]]]
    list [expr {$status == 1}] [regexp {^FAIL \d+ checks failed$} [verdict $output]] \
        [regexp -line {^case pg_loss_ready: FAIL} $output]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Watchdog
# ------------------------------------------------------------------------------

# A count of 100000 oscillator cycles under a time-out of 1000000 clk_ref
# cycles takes some 3 s of simulated time, so the normal start cannot
# finish inside the testbench's 400 ms watchdog.
test sequencer_watchdog {a start that never finishes ends in a failure, not a hang} -body {
    lassign [run_testbench rtl/sequencer.v -Psequencer_tb.OSC_COUNT=100000 \
        -Psequencer_tb.TIMEOUT=1000000] status output
    list $status [regexp {^FAIL \d+ checks failed$} [verdict $output]] \
        [regexp -line {^case normal: FAIL, watchdog at 400.0 ms$} $output]
} -result {1 1 1}

cleanupTests
