# ==============================================================================
# layout.test  Layout script on good and broken netlists
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Magic run on one netlist, returns {status output files}
proc draw {netlist} {
    global root env
    set out [makeDirectory layout_[clock clicks]]
    set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set env(LDO_NETLIST) [file join $root $netlist]
    set env(LDO_OUT) $out
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root layout ldo.tcl] < /dev/null 2>@1} output]
    set files [lsort [glob -nocomplain -tails -directory $out *]]
    removeDirectory [file tail $out]
    return [list $status $output $files]
}

# Magic run on the committed cell with one fault patch, returns {status
# message-found files}
proc draw_fault {patch message} {
    lassign [draw [patched_cell $patch]] status output files
    list $status [expr {[string first "ldo.tcl: $message" $output] >= 0}] $files
}

# ------------------------------------------------------------------------------
# Good cell
# ------------------------------------------------------------------------------

test layout_good {the committed cell gives all three views} -body {
    lassign [draw cells/ldo.spice] status output files
    list $status [expr {{ldo.mag} in $files}] [expr {{ldo.gds} in $files}] \
        [expr {{ldo.lef} in $files}]
} -result {0 1 1 1}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

test layout_missing_size {a missing width names the device} -body {
    draw_fault layout_missing_size.patch "XMP: missing w"
} -result {1 1 {}}

test layout_garbled_size {an unreadable length names the device} -body {
    draw_fault layout_garbled_size.patch "XRC: unreadable l '1o8'"
} -result {1 1 {}}

test layout_zero_size {a zero width names the device} -body {
    draw_fault layout_zero_size.patch "XMA: unreadable w '0'"
} -result {1 1 {}}

test layout_octal_size {a width with a leading zero is refused, not read as octal} -body {
    draw_fault layout_octal_size.patch "XMA: unreadable w '010'"
} -result {1 1 {}}

test layout_hex_size {a width in hex names the device} -body {
    draw_fault layout_hex_size.patch "XMC1: unreadable w '0x20'"
} -result {1 1 {}}

test layout_nan_size {a nan width names the device} -body {
    draw_fault layout_nan_size.patch "XMB1: unreadable w 'nan'"
} -result {1 1 {}}

test layout_inf_size {an inf length names the device} -body {
    draw_fault layout_inf_size.patch "XRB: unreadable l 'inf'"
} -result {1 1 {}}

# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

test layout_garbled_fingers {an unreadable finger count names the device} -body {
    draw_fault layout_garbled_fingers.patch "XMP: unreadable nf 'twenty'"
} -result {1 1 {}}

test layout_zero_fingers {nf=0 names the device} -body {
    draw_fault layout_zero_fingers.patch "XMB4: unreadable nf '0'"
} -result {1 1 {}}

# ------------------------------------------------------------------------------
# Device lines
# ------------------------------------------------------------------------------

test layout_missing_node {a MOS device with three nodes names the device} -body {
    draw_fault layout_missing_node.patch "XMSX: expected 4 nodes, found 3"
} -result {1 1 {}}

test layout_extra_node {a MiM capacitor with three nodes names the device} -body {
    draw_fault layout_extra_node.patch "XCO1: expected 2 nodes, found 3"
} -result {1 1 {}}

test layout_unsupported_model {a kit model the script does not draw names the device} -body {
    draw_fault layout_unsupported_model.patch \
        "XMIE2: unsupported model 'sky130_fd_pr__nfet_01v8'"
} -result {1 1 {}}

test layout_other_kit_model {a model of another kit with a known device name is refused} -body {
    draw_fault layout_other_kit_model.patch \
        "XMIE1: unsupported model 'nokit__pfet_g5v0d10v5'"
} -result {1 1 {}}

test layout_unsupported_parameter {a multiplier names the device} -body {
    draw_fault layout_unsupported_parameter.patch "XMP: unsupported parameter 'm'"
} -result {1 1 {}}

test layout_not_instance {a primitive device line is refused} -body {
    draw_fault layout_not_instance.patch "RX: only subcircuit instances can be drawn"
} -result {1 1 {}}

# ------------------------------------------------------------------------------
# Netlist file
# ------------------------------------------------------------------------------

test layout_no_netlist {a missing netlist is refused} -body {
    lassign [draw tests/cases/no_such_netlist.spice] status output files
    list $status [regexp {cannot read netlist} $output] $files
} -result {1 1 {}}

cleanupTests
