# ==============================================================================
# rails.test  Operating-point guard of the LDO benches
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set guard_lines {
    "* guarded operating point"
    ".include $ROOT/benches/ldo_nodes.inc"
    ".include $ROOT/benches/ldo_guard.inc"
}

# toy cell whose nodes are held by sources, dtail by a pwl, and which draws
# 3 uA from VIN through a resistor (-supply gives another) beside a 1 uA
# load; a node given no level is listed but left out of the cell
proc run_guard {args} {
    global root
    set guard $root/benches/ldo_guard.inc
    if {[lindex $args 0] eq "-guard"} {
        set guard [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set supply 600k
    if {[lindex $args 0] eq "-supply"} {
        set supply [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set levels [dict merge {vout 1.2 fb 0.6 gate 0.8 rcc 0.8 da 0.8 tail 0.45 dtail {0.45}
        kout 1.8 kmid 1.8 ksh 0 kss 1.8 kd 0.7 ktail 0.37 kg 0.85} $args]
    set nodes {}
    set sources {}
    dict for {node level} $levels {
        if {$node eq "vout"} continue
        lappend nodes xdut.$node
        if {$level ne ""} { lappend sources "V$node $node 0 $level" }
    }
    set deck [makeFile [join [list \
        "Operating-point guard on a toy cell" \
        ".param vdd=1.8 vref=0.6 vout=1.2" \
        "Vin  vin  0 {vdd}" \
        "Vout vout 0 [dict get $levels vout]" \
        "Vsns vsns vout 0" \
        "Iload vout 0 1u" \
        "Xdut vin ldo_toy" \
        ".subckt ldo_toy vin" \
        "Rsupply vin 0 $supply" \
        {*}$sources \
        ".ends" \
        ".control" \
        "set cell_nodes = ( vout vsns $nodes )" \
        ".endc" \
        ".include $guard" \
        ".control" \
        "echo \"vout_v = \$&v(vout)\"" \
        ".endc" \
        ".end"] \n] guard.sp]
    set status [catch {exec ngspice -b $deck 2>@1} output]
    removeFile guard.sp
    list $status [regexp -line {^error: no operating point} $output] [regexp -line {^vout_v = } $output]
}

# rails: 0.1 V below VSS and 0.1 V above VIN
test guard_inside {a point inside every limit passes} -body {
    run_guard
} -result {0 0 1}

test guard_vout_high {VOUT just above VIN plus 0.1 V fails} -body {
    run_guard vout 1.91 fb 0.955
} -result {1 1 0}

test guard_vout_low {VOUT just below -0.1 V fails} -body {
    run_guard vout -0.11 fb -0.055
} -result {1 1 0}

test guard_fb_high {feedback node just above VIN plus 0.1 V fails} -body {
    run_guard vout 1.8 fb 1.91
} -result {1 1 0}

test guard_fb_low {feedback node just below -0.1 V fails} -body {
    run_guard vout 0 fb -0.11
} -result {1 1 0}

# supply: the current drawn from VIN beyond the load
test guard_supply_inside {a cell that draws 0.1 uA beyond the load passes} -body {
    run_guard -supply 1.6364meg
} -result {0 0 1}

test guard_supply_none {a cell that draws less than its load fails} -body {
    run_guard -supply 1e13
} -result {1 1 0}

test guard_supply_reversed {a cell that pushes current into VIN fails} -body {
    run_guard -supply -600k
} -result {1 1 0}

# clamp shunt: ksh must rest below 0.3 V while kout is within 0.2 V of VIN
test guard_shunt_inside {ksh at 0.29 V with the comparator off passes} -body {
    run_guard ksh 0.29
} -result {0 0 1}

test guard_shunt_past {ksh at 0.31 V with the comparator off fails} -body {
    run_guard ksh 0.31
} -result {1 1 0}

test guard_shunt_on {ksh at 0.5 V with kout 0.21 V below VIN passes} -body {
    run_guard kout 1.59 ksh 0.5
} -result {0 0 1}

test guard_shunt_off {ksh at 0.5 V with kout 0.19 V below VIN fails} -body {
    run_guard kout 1.61 ksh 0.5
} -result {1 1 0}

# inner nodes, as in the false point of sample 612270194
test guard_inner_inside {pass gate at -0.09 V passes} -body {
    run_guard gate -0.09
} -result {0 0 1}

test guard_inner_low {pass gate at -0.11 V fails} -body {
    run_guard gate -0.11
} -result {1 1 0}

test guard_inner_high {compensation node just above VIN plus 0.1 V fails} -body {
    run_guard rcc 1.91
} -result {1 1 0}

test guard_inner_far {compensation node at 3e7 V fails} -body {
    run_guard rcc 3e7
} -result {1 1 0}

test guard_false_point {VOUT and fb sound, gate, tail and da below VSS fails} -body {
    run_guard vout 1.7 fb 0.85 gate -0.84 tail -0.59 da -0.49
} -result {1 1 0}

# divider: feedback node within 50 mV of half of VSNS
test guard_ratio_inside {feedback node 40 mV off half of VSNS passes} -body {
    run_guard fb 0.64
} -result {0 0 1}

test guard_ratio_high {feedback node 60 mV above half of VSNS fails} -body {
    run_guard fb 0.66
} -result {1 1 0}

test guard_ratio_low {feedback node 60 mV below half of VSNS fails} -body {
    run_guard fb 0.54
} -result {1 1 0}

# rest: 2 mV over the 20 us transient, 0.2 mV over its last 10 us
test guard_rest_early_inside {dtail settling by 1.9 mV in 5 us passes} -body {
    run_guard dtail {pwl(0 0.45 5u 0.4519)}
} -result {0 0 1}

test guard_rest_early_moving {dtail settling by 2.1 mV in 5 us fails} -body {
    run_guard dtail {pwl(0 0.45 5u 0.4521)}
} -result {1 1 0}

test guard_rest_late_inside {dtail moving 0.19 mV in the last 10 us passes} -body {
    run_guard dtail {pwl(0 0.45 10u 0.45 20u 0.45019)}
} -result {0 0 1}

test guard_rest_late_moving {dtail moving 0.21 mV in the last 10 us fails} -body {
    run_guard dtail {pwl(0 0.45 10u 0.45 20u 0.45021)}
} -result {1 1 0}

test guard_rest_falling {dtail falling 0.21 mV in the last 10 us fails} -body {
    run_guard dtail {pwl(0 0.45 10u 0.45 20u 0.44979)}
} -result {1 1 0}

# copy of the guard without the nodeset of one node
proc guard_without {node} {
    set handle [open benches/ldo_guard.inc]
    set text [read $handle]
    close $handle
    if {![regsub " v\\(xdut\\.$node\\)=\\S+" $text "" text]} { error "the guard sets no nodeset on $node" }
    return [makeFile $text guard_without_$node.inc]
}

# ngspice stops on a nodeset whose value is a parameter when the node is
# missing, before the guard runs, so the guard's own refusal is shown on a
# copy without the fb nodeset.
test guard_fb_missing {a cell without the feedback node prints no figure} -body {
    lassign [run_guard fb {}] status - figure
    list $status $figure {*}[run_guard -guard [guard_without fb] fb {}]
} -cleanup {
    removeFile guard_without_fb.inc
} -result {1 0 1 1 0}

test guard_node_missing {a listed node that the cell lacks prints no figure} -body {
    run_guard pbias {}
} -result {1 1 0}

# every internal net of the cell is listed
test guard_node_list {ldo_nodes.inc names every net of the cell} -body {
    set handle [open cells/ldo.spice]
    set nets {}
    foreach line [split [read $handle] \n] {
        if {![regexp {^X} $line]} continue
        set fields [lrange $line 1 end]
        foreach field [lrange $fields 0 [expr {[lsearch -glob $fields sky130_*] - 1}]] {
            if {$field ni {VIN VOUT VSNS VREF EN VSS}} { lappend nets xdut.[string tolower $field] }
        }
    }
    close $handle
    set handle [open benches/ldo_nodes.inc]
    regexp {set cell_nodes = \(([^)]*)\)} [read $handle] -> listed
    close $handle
    set nets [lsort -unique $nets]
    set listed [lsearch -all -inline -not -regexp $listed {^(vout|vsns)$}]
    list [llength $nets] [lmap net $nets { if {$net in $listed} continue; set net }] \
        [lmap net $listed { if {$net in $nets} continue; set net }]
} -result {24 {} {}}

# every LDO bench with an operating point carries the same guard
test guard_same {dc, step, loop, line, load and psrr benches include the guard} -body {
    set missing {}
    foreach bench {dc step loop line load psrr} {
        set handle [open benches/ldo_$bench.sp]
        set text [read $handle]
        close $handle
        if {[string first [join $guard_lines \n] $text] < 0} { lappend missing $bench }
    }
    set missing
} -result {}

cleanupTests
