# ==============================================================================
# op.test  False operating point of res_xhigh_po
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# plain op off the rails
test false_op_plain {plain op of the rough design lands off the rails} -body {
    set output [run_deck tests/cases/false_op_plain.sp tt 27]
    set vout [figure $output vout_v]
    set fb   [figure $output fb_v]
    expr {($vout > 1.8 || $vout < 0) && abs($fb) > 1e3}
} -result 1

# same deck with the nodeset
test false_op_nodeset {nodeset brings VOUT within 10 mV of 1.2 V} -body {
    set output [run_deck tests/cases/false_op_nodeset.sp tt 27]
    expr {abs([figure $output vout_v] - 1.2) < 0.010}
} -result 1

# readers refuse bad input
test figure_missing {a missing figure is an error} -body {
    figure "vout_v = 1.2\n" iq_ua
} -returnCodes error -match glob -result {figure iq_ua missing}

test figure_garbled {a garbled figure is an error} -body {
    figures "vout_v = 1.2x\n"
} -returnCodes error -match glob -result {garbled figure*}

cleanupTests
