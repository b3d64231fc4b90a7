# ==============================================================================
# layout.test  Layout script on good and broken netlists
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Magic run on one netlist, returns {status output}
proc draw {netlist} {
    global root env
    set out [makeDirectory layout_[clock clicks]]
    set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set env(LDO_NETLIST) [file join $root $netlist]
    set env(LDO_OUT) $out
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root layout ldo.tcl] < /dev/null 2>@1} output]
    set files {}
    foreach name {ldo.mag ldo.gds ldo.lef} {
        if {[file exists [file join $out $name]]} { lappend files $name }
    }
    removeDirectory [file tail $out]
    return [list $status $output $files]
}

test layout_good {the sized netlist gives all three views} -body {
    lassign [draw cells/ldo.spice] status output files
    list $status $files
} -result {0 {ldo.mag ldo.gds ldo.lef}}

test layout_missing_size {a missing width names the device} -body {
    lassign [draw tests/cases/ldo_missing_size.spice] status output files
    list $status [regexp {XMP: missing w} $output] $files
} -result {1 1 {}}

test layout_garbled_size {an unreadable length names the device} -body {
    lassign [draw tests/cases/ldo_garbled_size.spice] status output files
    list $status [regexp {XRC: unreadable l '1o7'} $output] $files
} -result {1 1 {}}

test layout_zero_size {a zero width names the device} -body {
    lassign [draw tests/cases/ldo_zero_size.spice] status output files
    list $status [regexp {XMA: unreadable w '0'} $output] $files
} -result {1 1 {}}

test layout_garbled_fingers {an unreadable finger count names the device} -body {
    lassign [draw tests/cases/ldo_garbled_fingers.spice] status output files
    list $status [regexp {XMP: unreadable nf 'ten'} $output] $files
} -result {1 1 {}}

test layout_no_netlist {a missing netlist is refused} -body {
    lassign [draw tests/cases/no_such_netlist.spice] status output files
    list $status [regexp {cannot read netlist} $output] $files
} -result {1 1 {}}

cleanupTests
