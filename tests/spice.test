# ==============================================================================
# spice.test  Operating-point reader and its rejection of false points
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $root rimtune spice.tcl]

set rough_nodes   {gate rcc tail da}
set rough_devices {XMA XMB XML1 XML2 XMP}

# ------------------------------------------------------------------------------
# Operating points from ngspice
# ------------------------------------------------------------------------------

test opread_cell {two loads in one run give VOUT within 10 mV and positive gm} -setup {
    set dir [makeDirectory opread_cell]
} -body {
    set points [::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6 200e-6} -dir $dir]
    set figures {}
    foreach point {1e-6 200e-6} {
        lappend figures \
            [expr {abs([dict get $points $point nodes VOUT] - 1.2) < 0.010}] \
            [expr {[dict get $points $point devices XMA gm] > 0}] \
            [expr {[dict get $points $point devices XMP gm] > 0}]
    }
    set handle [open [file join $dir op.sp]]
    set deck [read $handle]
    close $handle
    list [dict keys $points] $figures [regexp -all -line {^Xpoint\d+ .* ldo$} $deck]
} -cleanup {
    removeDirectory opread_cell
} -result {{1e-6 200e-6} {1 1 1 1 1 1} 2}

test opread_cell_layout {every point holds its nodes and every device parameter} -body {
    set points [::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {20e-6}]
    set point [dict get $points 20e-6]
    list [dict keys [dict get $point nodes]] [dict keys [dict get $point devices]] \
        [dict keys [dict get $point devices XMP]]
} -result {{VOUT fb gate rcc tail dtail da nbias} {XMA XMB XML1 XML2 XMP XMT XMX1} {gm gds cgg cgs cgd id gmbs capbd cgso cgdo}}

# The rough design of the first review lands on its second DC solution
# when the op runs without nodeset, shunt and second pass.
test opread_false_point {the plain op of the rough design is rejected naming fb} -body {
    ::rimtune::spice::operating_points tests/cases/opread_rough.spice tt 27 1.8 {1e-6} \
        -plain -nodes $rough_nodes -devices $rough_devices
} -returnCodes error -match glob -result {operating point at tt, 27 C, VDD 1.8 V, load 1e-6 A rejected: node fb at -*e+14 V is more than 0.1 V off the rails 0 and 1.8 V}

test opread_rough_guarded {the guarded op of the rough design finds the true point} -body {
    set points [::rimtune::spice::operating_points tests/cases/opread_rough.spice tt 27 1.8 {1e-6} \
        -nodes $rough_nodes -devices $rough_devices]
    expr {abs([dict get $points 1e-6 nodes VOUT] - 1.2) < 0.010}
} -result 1

test opread_second_pass {a point off target is solved again, then rejected naming VOUT} -setup {
    set dir [makeDirectory opread_second]
} -body {
    set status [catch {::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6} \
        -vout 1.0 -dir $dir} message]
    set handle [open [file join $dir op.log]]
    set log [read $handle]
    close $handle
    list $status [regexp -line {^note: operating point rejected} $log] \
        [string match {*node VOUT at 1.2* V is more than 50 mV from 1.0 V} $message]
} -cleanup {
    removeDirectory opread_second
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Parallel runs
# ------------------------------------------------------------------------------

test opread_all_same {a run among others gives the point of a run alone} -setup {
    set dir [makeDirectory opread_all]
} -body {
    set alone [::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6}]
    set runs [::rimtune::spice::operating_points_all [dict create \
        good [list cells/ldo.spice tt 27 1.8 {1e-6} -dir [file join $dir good]] \
        bad  [list cells/ldo.spice tt 27 1.8 {1e-6} -bogus 1]] 2]
    lassign [dict get $runs good] status point
    list $status [expr {[dict get $point 1e-6 nodes VOUT] == [dict get $alone 1e-6 nodes VOUT]}] \
        [lindex [dict get $runs bad] 0]
} -cleanup {
    removeDirectory opread_all
} -result {0 1 1}

test opread_all_no_folder {a run without a folder fails} -body {
    ::rimtune::spice::operating_points_all [dict create one [list cells/ldo.spice tt 27 1.8 {1e-6}]] 1
} -result {one {1 {operating_points_all: run one has no -dir folder}}}

test opread_all_again {a refused point is solved again from the inner nodesets, and both refusals are named} -setup {
    set dir [makeDirectory opread_again]
} -body {
    set runs [::rimtune::spice::operating_points_all [dict create \
        low [list cells/ldo.spice tt 27 1.8 {1e-6} -vout 1.0 -dir [file join $dir low]]] 1]
    lassign [dict get $runs low] status message
    set handle [open [file join $dir low_inner op.sp]]
    set deck [read $handle]
    close $handle
    list $status [regexp -all {rejected} $message] [string match "*; with inner nodesets: *" $message] \
        [regexp -line {^\.nodeset v\(vout1\)=1.0 .* v\(xpoint1\.gate\)=0\.8 .* v\(xpoint1\.tail\)=0\.45 } $deck]
} -cleanup {
    removeDirectory opread_again
} -result {1 2 1 1}

test inner_nodesets {only the nodes of the cell get a start level} -body {
    ::rimtune::spice::inner_nodesets {nodes {gate tail kout other}} 3.3 0.5
} -result {gate 2.3 tail 0.35 kout 3.3}

# The typical passives against the kit equations of the sizing, and the
# high corner's Rc above the typical one
test opread_passives {Rc, the divider half and the MiM unit at tt against the kit equations} -body {
    lappend auto_path $root
    package require rimtune
    set typical [dict get [::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6}] 1e-6 passives]
    set high [dict get [::rimtune::spice::operating_points cells/ldo.spice ff 27 1.8 {1e-6} -passive high] 1e-6 passives]
    list [expr {abs([dict get $typical rc] / [::rimtune::model::xhigh 0.35 18] - 1) < 0.002}] \
        [expr {abs([dict get $typical rhalf] / [::rimtune::model::xhigh 1.41 270] - 1) < 0.002}] \
        [expr {abs([dict get $typical cunit] / [::rimtune::model::mim 22.2 22.2] - 1) < 0.002}] \
        [expr {[dict get $high rc] > 1.05 * [dict get $typical rc]}] \
        [expr {[dict get $high cunit] > 1.05 * [dict get $typical cunit]}]
} -result {1 1 1 1 1}

test opread_passive_unknown {a passive corner other than typ, low or high fails} -body {
    ::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6} -passive nokit
} -returnCodes error -result {operating_points: passive corner 'nokit' is not typ, low or high}

# ------------------------------------------------------------------------------
# Arguments and cell
# ------------------------------------------------------------------------------

test opread_bad_option {an unknown option fails in one line} -body {
    ::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6} -bogus 1
} -returnCodes error -result {operating_points: bad option in '-bogus 1', the options are -devices, -nodes, -dir, -vout, -vref, -plain, -passive, -inner}

test opread_bad_point {a load point that is no number fails} -body {
    ::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1u}
} -returnCodes error -result {operating_points: load point '1u' is no current of at least 0 A}

test opread_no_device {a device missing from the cell fails naming it} -body {
    ::rimtune::spice::operating_points tests/cases/opread_rough.spice tt 27 1.8 {1e-6} -nodes $rough_nodes
} -returnCodes error -result {operating_points: device XMT is not in subckt ldo of tests/cases/opread_rough.spice}

test opread_no_node {a node missing from the cell fails naming it} -body {
    ::rimtune::spice::operating_points tests/cases/opread_rough.spice tt 27 1.8 {1e-6} -devices $rough_devices
} -returnCodes error -result {operating_points: node dtail is no internal net of subckt ldo in tests/cases/opread_rough.spice}

test opread_no_mosfet {a device that is no MOSFET fails} -body {
    ::rimtune::spice::operating_points cells/ldo.spice tt 27 1.8 {1e-6} -devices XRC
} -returnCodes error -result {operating_points: device XRC of cells/ldo.spice is a sky130_fd_pr__res_xhigh_po_0p35, no MOSFET}

test opread_no_subckt {a netlist without subckt ldo fails} -body {
    ::rimtune::spice::operating_points tests/cases/false_op_plain.sp tt 27 1.8 {1e-6}
} -returnCodes error -result {operating_points: no subckt ldo in tests/cases/false_op_plain.sp}

test opread_bad_ports {a subckt ldo with other ports fails} -setup {
    set cell [makeFile ".subckt ldo VIN VOUT VREF VSS\n.ends\n" opread_ports.spice]
} -body {
    ::rimtune::spice::operating_points $cell tt 27 1.8 {1e-6}
} -cleanup {
    removeFile opread_ports.spice
} -returnCodes error -match glob -result {operating_points: subckt ldo in * has ports 'VIN VOUT VREF VSS', not 'VIN VOUT VSNS VREF EN VSS'}

# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

set tiny "Resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n%s\n.endc\n.end\n"

test run_error_line {an Error line fails the run} -body {
    ::rimtune::spice::run [format $tiny {print @r1[nosuch]}] {} test
} -returnCodes error -result {ngspice reports at test: Error: no such parameter nosuch.}

test run_exit_status {a failed exit fails the run} -body {
    ::rimtune::spice::run [format $tiny "print v(a)\nquit 3"] {} test
} -returnCodes error -match glob -result {ngspice failed at test with exit status 3 at *}

test run_optional_parameter {a missing optional parameter is no error} -body {
    set output [::rimtune::spice::run [format $tiny "print @r1\[gmbs\]\nprint v(a)"] {} test]
    ::rimtune::spice::parse $output {v(a)}
} -result {v(a) 1.000000e+00}

# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

set printed "No. of Data Rows : 1\nv(vout1) = 1.201542e+00\nv(xpoint1.fb) = 6.008624e-01\n"

test parse_values {printed vectors are read whatever their case} -body {
    ::rimtune::spice::parse $printed {V(VOUT1) v(xpoint1.fb)}
} -result {V(VOUT1) 1.201542e+00 v(xpoint1.fb) 6.008624e-01}

test parse_garbled {a garbled value fails naming the vector} -body {
    ::rimtune::spice::parse "v(vout1) = 1.2015x2e+00\n" {v(vout1)}
} -returnCodes error -result {vector v(vout1) reads '1.2015x2e+00', which is no number}

test parse_nan {a value of nan fails} -body {
    ::rimtune::spice::parse "v(vout1) = nan\n" {v(vout1)}
} -returnCodes error -result {vector v(vout1) reads 'nan', which is no number}

test parse_missing {a missing vector fails naming it} -body {
    ::rimtune::spice::parse $printed {v(vout1) v(xpoint1.gate)}
} -returnCodes error -result {vector v(xpoint1.gate) is missing from the ngspice output}

test parse_twice {a vector printed twice with two values fails} -body {
    ::rimtune::spice::parse "$printed\nv(vout1) = 1.888e+00\n" {v(vout1)}
} -returnCodes error -result {vector v(vout1) is printed twice, as 1.201542e+00 and 1.888e+00}

# ------------------------------------------------------------------------------
# Point check
# ------------------------------------------------------------------------------

proc check {nodes} {
    ::rimtune::spice::check_point {tt, 27 C, VDD 1.8 V} 1e-6 1.8 $nodes
}

test check_inside {a point inside every limit passes} -body {
    check {VOUT 1.2 fb 0.6 gate 0.9 tail 0.4}
} -result {}

test check_rail_high_out {a node 0.11 V above VDD fails naming it} -body {
    check {VOUT 1.2 fb 0.6 gate 1.91}
} -returnCodes error -result {operating point at tt, 27 C, VDD 1.8 V, load 1e-6 A rejected: node gate at 1.91 V is more than 0.1 V off the rails 0 and 1.8 V}

test check_rail_high_in {a node 0.09 V above VDD passes} -body {
    check {VOUT 1.2 fb 0.6 gate 1.89}
} -result {}

test check_rail_low_out {a node 0.11 V below ground fails naming it} -body {
    check {VOUT 1.2 fb 0.6 tail -0.11}
} -returnCodes error -match glob -result {* node tail at -0.11 V is more than 0.1 V off the rails*}

test check_rail_low_in {a node 0.09 V below ground passes} -body {
    check {VOUT 1.2 fb 0.6 tail -0.09}
} -result {}

# two nodes off the rails by 0.15 V and 0.3 V, in both orders
test check_worst_low_second {the worst node is named when it comes second} -body {
    check {VOUT 1.2 fb 0.6 gate 1.95 tail -0.3}
} -returnCodes error -match glob -result {* node tail at -0.3 V *}

test check_worst_low_first {the worst node is named when it comes first} -body {
    check {VOUT 1.2 fb 0.6 tail -0.3 gate 1.95}
} -returnCodes error -match glob -result {* node tail at -0.3 V *}

test check_worst_high_second {a worst node above VDD is named when it comes second} -body {
    check {VOUT 1.2 fb 0.6 rcc -0.15 da 2.1}
} -returnCodes error -match glob -result {* node da at 2.1 V *}

test check_worst_high_first {a worst node above VDD is named when it comes first} -body {
    check {VOUT 1.2 fb 0.6 da 2.1 rcc -0.15}
} -returnCodes error -match glob -result {* node da at 2.1 V *}

test check_rails_before_target {a node off the rails is named before VOUT off target} -body {
    check {VOUT 1.888 fb -7.7e14}
} -returnCodes error -match glob -result {* node fb at -7.7e14 V *}

test check_vout_high_out {VOUT 51 mV above target fails naming it} -body {
    check {VOUT 1.251 fb 0.6255}
} -returnCodes error -result {operating point at tt, 27 C, VDD 1.8 V, load 1e-6 A rejected: node VOUT at 1.251 V is more than 50 mV from 1.2 V}

test check_vout_high_in {VOUT 49 mV above target passes} -body {
    check {VOUT 1.249 fb 0.6245}
} -result {}

test check_vout_low_out {VOUT 51 mV below target fails naming it} -body {
    check {VOUT 1.149 fb 0.5745}
} -returnCodes error -match glob -result {* node VOUT at 1.149 V is more than 50 mV from 1.2 V}

test check_vout_low_in {VOUT 49 mV below target passes} -body {
    check {VOUT 1.151 fb 0.5755}
} -result {}

test check_vout_target {the VOUT target is taken from -vout} -body {
    ::rimtune::spice::check_point tt 1e-6 3.3 {VOUT 1.8 fb 0.6} -vout 1.8 -vref 0.6
} -result {}

test check_divider_out {fb 60 mV off the divider's share fails} -body {
    check {VOUT 1.2 fb 0.66}
} -returnCodes error -match glob -result {* node fb at 0.66 V is more than 50 mV from the divider's 0.6 V}

test check_divider_in {fb 40 mV off the divider's share passes} -body {
    check {VOUT 1.2 fb 0.64}
} -result {}

cleanupTests
