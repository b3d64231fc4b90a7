# ==============================================================================
# startup.test  Start-up bench on the cell and on a broken copy
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# The committed cell starts and prints its figures. The start may come
# before the 10 us ramp of VIN ends (7.7 us at tt, 27 C and 3.3 V with the
# start-up clamp), but not within its first microsecond, and must come
# before the bench's read window at 240 us.
test startup_live {the startup bench prints peak_v and t_start_us} -body {
    set output [run_deck benches/ldo_startup.sp tt 27 vdd 3.3]
    set start [figure $output t_start_us]
    list [expr {[figure $output peak_v] < 1.8}] [expr {$start > 1 && $start < 240}]
} -result {1 1}

# without its start-up device the bias core stays off and no figure is printed
test startup_no_device {a cell without the start-up device gives no peak_v} -body {
    set cell [patched_cell no_startup_device.patch]
    lassign [run_deck_on $cell benches/ldo_startup.sp ss -40 vdd 1.8] status output
    list $status [regexp -line {^error: VOUT ends at} $output] [regexp -line {^peak_v = } $output]
} -result {1 1 0}

# free steps against a run at 1 ns, ff, 125 C, VIN 3.3 V
test startup_step {peak within 10 mV of a 1 ns run} -body {
    set handle [open benches/ldo_startup.sp]
    set text [read $handle]
    close $handle
    set fine [regsub {option reltol=1e-4 trtol=1\ntran 100n 250u 0 1u uic\n} $text "tran 1n 250u 0 1n uic\n"]
    if {$fine eq $text} { error "no tran line to refine in the startup bench" }
    set deck [makeFile $fine startup_1n.sp]
    set coarse [figure [run_deck benches/ldo_startup.sp ff 125 vdd 3.3] peak_v]
    set exact  [figure [run_deck $deck ff 125 vdd 3.3] peak_v]
    removeFile startup_1n.sp
    set difference [expr {abs($coarse - $exact)}]
    if {$difference > 0.010} { error "peak $coarse V against $exact V at 1 ns" }
    format %.4f $difference
} -match glob -result *

# a node of the list that the cell lacks counts as outside the rails, in
# each of the three benches that check the end of a run
foreach {bench args} {
    startup {vdd 3.3}
    enable  {vdd 3.3 ten 10u}
    vinstep {vdd 1.8 slew 1.5 iload 1u}
} {
    test end_check_${bench}_renamed "a cell with kd and kts renamed gives no peak_v in the $bench bench" -body {
        set cell [patched_cell renamed_nodes.patch]
        lassign [run_deck_on $cell benches/ldo_$bench.sp tt 27 {*}$args] status output
        list $status [regexp -nocase -line {^error: xdut.kd ends at 1e\+09 V} $output] \
            [regexp -nocase -line {^error: xdut.kts ends at 1e\+09 V} $output] [regexp -line {^peak_v = } $output]
    } -result {1 1 1 0}
}

cleanupTests
