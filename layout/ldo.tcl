# ==============================================================================
# ldo.tcl  Layout of the LDO block in Magic
# ==============================================================================

set script_name ldo.tcl

proc fail {message} {
    puts stderr "$::script_name: $message"
    flush stderr
    exit 1
}

# number check shared with the rest of the tool
set library [file join [file dirname [file dirname [file normalize [info script]]]] \
    rimtune ngspice.tcl]
if {[catch {source $library} message]} {
    fail "cannot load '$library': $message"
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc read_netlist {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read netlist '$path'"
    }
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq "ldo"} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        if {[string index $first 0] ne "x"} {
            fail "[lindex $words 0]: only subcircuit instances can be drawn"
        }
        lappend devices [parse_device $words]
    }
    if {$inside != 2} {
        fail "no complete .subckt ldo in '$path'"
    }
    return [list $ports $devices]
}

proc parse_device {words} {
    set name [lindex $words 0]
    set positional {}
    set sizes [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set sizes [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    set model [lindex $positional end]
    set nodes [lrange $positional 0 end-1]

    switch -- $model {
        sky130_fd_pr__nfet_05v0_nvt     {set kind nvt;  set count 4}
        sky130_fd_pr__nfet_g5v0d10v5    {set kind nmos; set count 4}
        sky130_fd_pr__pfet_g5v0d10v5    {set kind pmos; set count 4}
        sky130_fd_pr__res_xhigh_po_0p35 -
        sky130_fd_pr__res_xhigh_po_0p69 -
        sky130_fd_pr__res_xhigh_po_1p41 -
        sky130_fd_pr__res_xhigh_po_2p85 -
        sky130_fd_pr__res_xhigh_po_5p73 {set kind res;  set count 3}
        sky130_fd_pr__cap_mim_m3_1      {set kind mim;  set count 2}
        default {fail "$name: unsupported model '$model'"}
    }
    if {[llength $nodes] != $count} {
        fail "$name: expected $count nodes, found [llength $nodes]"
    }

    # A parameter the drawing does not use (m, mult) would change the
    # circuit without changing the layout, so it is refused.
    foreach key [dict keys $sizes] {
        if {$key ni {w l nf}} {
            fail "$name: unsupported parameter '$key'"
        }
    }

    # Sizes go through the shared number check, which refuses a leading zero,
    # because expr would read w=010 as octal 8.
    set device [dict create name $name model $model kind $kind nodes $nodes]
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            fail "$name: missing $key"
        }
        set value [dict get $sizes $key]
        if {![::rimtune::ngspice::number $value] || $value <= 0} {
            fail "$name: unreadable $key '$value'"
        }
        dict set device $key $value
    }
    set fingers 1
    if {[dict exists $sizes nf]} {
        set fingers [dict get $sizes nf]
        if {![::rimtune::ngspice::number $fingers] || ![string is integer -strict $fingers] ||
            $fingers < 1} {
            fail "$name: unreadable nf '$fingers'"
        }
    }
    dict set device nf $fingers
    return $device
}

# Magic returns a zero status when a script fails, so any error below is
# caught and turned into a non-zero exit.
set status [catch {

    if {![info exists env(LDO_NETLIST)] || ![info exists env(LDO_OUT)]} {
        fail "LDO_NETLIST and LDO_OUT must be set"
    }
    set output $env(LDO_OUT)
    lassign [read_netlist $env(LDO_NETLIST)] ports devices
    if {![file isdirectory $output]} {
        fail "output folder '$output' does not exist"
    }

    # Old cells in the output folder are removed first, because Magic would
    # otherwise load them and draw over the previous layout.
    foreach old [glob -nocomplain -directory $output ldo.mag ldo_*.mag] {
        file delete $old
    }

    # Cells are saved from inside the output folder, so that they carry their
    # bare names into the GDS and LEF.
    cd $output
    addpath .

    # ------------------------------------------------------------------------------
    # Units and drawing helpers
    # ------------------------------------------------------------------------------

    # Every coordinate below is in Magic internal units of 5 nm.
    proc u {microns} {
        return [expr {int(round($microns / 0.005))}]
    }

    proc paint_rect {layer x0 y0 x1 y1} {
        box values $x0 $y0 $x1 $y1
        paint $layer
    }

    proc via_at {kind x y} {
        set half [dict get {1 26 2 28 3 32} $kind]
        box values [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
        sky130::via${kind}_draw
    }

    proc mcon_at {x y} {
        box values [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
        sky130::mcon_draw vert
    }

    # Bounding box of one layer inside an area of the edit cell, or {} if none.
    proc probe {layer x0 y0 x1 y1} {
        select clear
        box values $x0 $y0 $x1 $y1
        select area $layer
        set found [expr {[llength [lindex [what -list] 0]] > 0}]
        set bounds [select bbox]
        select clear
        if {!$found} {return {}}
        return $bounds
    }

    proc cell_bounds {} {
        select top cell
        set bounds [box values]
        select clear
        return $bounds
    }

    proc format_size {value} {
        return [string map {. p - m} [format %g $value]]
    }

    # ------------------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------------------

    # Fingers are drawn with 0.23 um from gate to contact centre, above the kit's
    # 0.145 um, so the metal2 risers of neighbouring columns clear the gate riser.
    set gate_to_contact 0.23

    set generated [dict create]

    # Each device cell is drawn once. open_cell returns the cached result from
    # its caller when the cell exists, else starts it; close_cell saves it.
    proc open_cell {cell} {
        global generated
        if {[dict exists $generated $cell]} {
            return -level 2 [dict get $generated $cell]
        }
        load $cell
        box values 0 0 0 0
    }

    proc close_cell {cell result} {
        global generated
        save $cell
        dict set generated $cell $result
        return $result
    }

    # MOS cell, returns {cell width height pins} with pins relative to the centre
    proc mos_cell {kind width length fingers guard} {
        global gate_to_contact
        set model [dict get {nvt nfet_05v0_nvt nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5} $kind]
        set finger_width [expr {$width / double($fingers)}]
        set cell "ldo_${kind}_w[format_size $finger_width]_l[format_size $length]_f${fingers}_g$guard"
        open_cell $cell
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $finger_width l $length nf $fingers m 1 guard $guard \
                 gate_to_diffcont $gate_to_contact]]
        sky130::sky130_fd_pr__${model}_draw $parameters
        lassign [cell_bounds] x0 y0 x1 y1

        # finger columns and gate contact row
        set offset [expr {$length / 2.0 + $gate_to_contact}]
        set gate_contact [dict get {nvt 0.275 nmos 0.275 pmos 0.32} $kind]
        set gate_y [u [expr {$finger_width / 2.0 + $gate_contact}]]
        set columns {}
        for {set column 0} {$column <= $fingers} {incr column} {
            lappend columns [u [expr {($column - $fingers / 2.0) * 2.0 * $offset}]]
        }

        # join the gate contacts of every finger
        set first [u [expr {-$fingers * $offset + $offset - $length / 2.0 + 0.02}]]
        set last  [u [expr {$fingers * $offset - $offset + $length / 2.0 - 0.02}]]
        paint_rect metal1 $first [expr {$gate_y - 23}] $last [expr {$gate_y + 23}]

        set pins [list [list gate [u [expr {-($fingers - 1) * $offset}]] $gate_y]]
        set index 0
        foreach x $columns {
            lappend pins [list [expr {$index % 2 == 0 ? "drain" : "source"}] $x 0]
            incr index
        }

        # body tap on the top side of the guard ring
        if {$guard} {
            set body_x [expr {[lindex $columns end] + 100}]
            set tap [dict get {nvt mvpsd nmos mvpsd pmos mvnsd} $kind]
            set ring [probe $tap [expr {$body_x - 1}] 0 [expr {$body_x + 1}] $y1]
            if {$ring eq {}} {
                fail "no guard ring found in $cell"
            }
            set ring_y [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]
            mcon_at $body_x $ring_y
            lappend pins [list body $body_x $ring_y]
        }

        return [close_cell $cell [list $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $pins $gate_y $columns]]
    }

    # One straight resistor strip, returns {cell width height x0 y0 pad_low pad_high}
    proc strip_cell {model width length} {
        set cell "ldo_[string range $model [string last __ $model]+2 end]_l[format_size $length]"
        open_cell $cell
        set parameters [dict merge [sky130::${model}_defaults] \
            [list w $width l $length m 1 nx 1 guard 0]]
        sky130::${model}_draw $parameters
        lassign [cell_bounds] x0 y0 x1 y1
        set pad [probe metal1 $x0 0 $x1 $y1]
        if {$pad eq {}} {
            fail "no contact pad found in $cell"
        }
        return [close_cell $cell [list $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 \
            [lindex $pad 1] [lindex $pad 3]]]
    }

    # One MiM unit, returns {cell width height x0 y0 plate via_column}
    proc mim_cell {width length} {
        set cell "ldo_mim_w[format_size $width]_l[format_size $length]"
        open_cell $cell
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $width l $length nx 1 ny 1]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
        lassign [cell_bounds] x0 y0 x1 y1
        set plate [probe mimcc $x0 $y0 $x1 $y1]
        set column [probe via3 $x0 $y0 $x1 $y1]
        if {$plate eq {} || $column eq {}} {
            fail "MiM unit $cell has no plate contacts"
        }
        return [close_cell $cell [list $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] $x0 $y0 $plate $column]]
    }

    # ------------------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------------------

    # A block is a dict with its size and, relative to its lower left corner,
    # instances {cell x y}, rectangles {layer x0 y0 x1 y1}, taps {x y},
    # pins {net x y} that rise on metal2 and drops {net x0 x1 y} on metal4.

    proc new_block {width height} {
        return [dict create width $width height $height instances {} rectangles {} \
            taps {} pins {} drops {}]
    }

    proc mos_block {device} {
        set kind [dict get $device kind]
        lassign [dict get $device nodes] drain gate source body
        lassign [mos_cell $kind [dict get $device w] [dict get $device l] \
            [dict get $device nf] 1] cell width height x0 y0 pins
        set block [new_block $width $height]
        set dx [expr {-$x0}]
        set dy [expr {-$y0}]
        dict lappend block instances [list $cell $dx $dy]
        set nets [dict create gate $gate drain $drain source $source body $body]
        foreach pin $pins {
            lassign $pin role x y
            dict lappend block pins [list [dict get $nets $role] [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        return $block
    }

    # Serpentine of equal strips joined at alternate ends on metal1
    set strip_limit 20.0

    proc resistor_block {device} {
        global strip_limit
        set length [dict get $device l]
        set count [expr {int(ceil($length / $strip_limit))}]
        if {$count < 2} {set count 2}
        if {$count % 2} {incr count}
        set strip_length [expr {round(double($length) / $count * 100.0) / 100.0}]
        lassign [strip_cell [dict get $device model] [dict get $device w] $strip_length] \
            cell width height x0 y0 pad_low pad_high
        set pitch [expr {$width + [u 1.2]}]
        set block [new_block [expr {$count * $pitch - [u 1.2]}] $height]
        set dy [expr {-$y0}]

        # pads are symmetric about the strip centre
        set bottom_low  [expr {$dy - $pad_high}]
        set bottom_high [expr {$dy - $pad_low}]
        set top_low     [expr {$dy + $pad_low}]
        set top_high    [expr {$dy + $pad_high}]
        for {set index 0} {$index < $count} {incr index} {
            set centre [expr {$index * $pitch + $width / 2}]
            dict lappend block instances [list $cell $centre $dy]
            if {$index < $count - 1} {
                set next [expr {$centre + $pitch}]
                if {$index % 2 == 0} {
                    dict lappend block rectangles [list metal1 [expr {$centre - 25}] $bottom_low \
                        [expr {$next + 25}] $bottom_high]
                } else {
                    dict lappend block rectangles [list metal1 [expr {$centre - 25}] $top_low \
                        [expr {$next + 25}] $top_high]
                }
            }
        }
        lassign [dict get $device nodes] first second
        set pin_y [expr {($top_low + $top_high) / 2}]
        dict lappend block pins [list $first [expr {$width / 2}] $pin_y]
        dict lappend block pins [list $second [expr {($count - 1) * $pitch + $width / 2}] $pin_y]
        return $block
    }

    # Pair unit or dummy, drawn without its own ring
    proc unit_block {device net_drain net_gate net_source dummy} {
        set fingers [dict get $device nf]
        lassign [mos_cell nvt [expr {[dict get $device w] / 4.0}] [dict get $device l] \
            $fingers 0] cell width height x0 y0 pins gate_y columns
        set block [new_block $width $height]
        set dx [expr {-$x0}]
        set dy [expr {-$y0}]
        dict lappend block instances [list $cell $dx $dy]
        if {$dummy} {
            # Gate, source and drain of a dummy are shorted with one metal1 sheet.
            set left  [expr {[lindex $columns 0] - 23 + $dx}]
            set right [expr {[lindex $columns end] + 23 + $dx}]
            dict lappend block rectangles [list metal1 $left [expr {$dy - 10}] $right \
                [expr {$gate_y + 23 + $dy}]]
            dict lappend block pins [list $net_source [expr {[lindex $columns 0] + $dx}] $dy]
            return $block
        }
        set nets [dict create gate $net_gate drain $net_drain source $net_source]
        foreach pin $pins {
            lassign $pin role x y
            dict lappend block pins [list [dict get $nets $role] [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        return $block
    }

    # ------------------------------------------------------------------------------
    # Placement plan
    # ------------------------------------------------------------------------------

    set by_name [dict create]
    foreach device $devices {
        dict set by_name [dict get $device name] $device
    }

    set pair_names   {XMA XMB}
    set mirror_names {XML1 XML2}
    set has_pair [expr {[dict exists $by_name XMA] && [dict exists $by_name XMB]}]

    set pool {}
    set mims {}
    set mirror {}
    foreach device $devices {
        set name [dict get $device name]
        set kind [dict get $device kind]
        if {$has_pair && $name in $pair_names} continue
        if {$has_pair && $name in $mirror_names} {
            lappend mirror [mos_block $device]
            continue
        }
        switch -- $kind {
            mim     {lappend mims $device}
            res     {lappend pool [resistor_block $device]}
            default {lappend pool [mos_block $device]}
        }
    }

    set block_gap [u 2.2]
    set unit_gap  [u 0.6]
    set mim_gap   [u 1.6]

    # Common-centroid pair: A B B A over B A A B between dummies, each row
    # followed by one side of the mirror
    proc common_centroid_rows {device_a device_b mirror} {
        global block_gap
        if {[dict get $device_a w] != [dict get $device_b w] ||
            [dict get $device_a l] != [dict get $device_b l] ||
            [dict get $device_a nf] != [dict get $device_b nf]} {
            fail "XMA and XMB must have the same size for the common centroid"
        }
        set rows {}
        set ground [lindex [dict get $device_a nodes] 3]
        foreach pattern {{A B B A} {B A A B}} mirror_block $mirror {
            set row [list [unit_block $device_a $ground $ground $ground 1]]
            foreach letter $pattern {
                set device [expr {$letter eq "A" ? $device_a : $device_b}]
                lassign [dict get $device nodes] drain gate source
                lappend row [unit_block $device $drain $gate $source 0]
            }
            lappend row [unit_block $device_a $ground $ground $ground 1]
            if {$mirror_block ne ""} {
                dict set mirror_block space $block_gap
                lappend row $mirror_block
            }
            lappend rows $row
        }
        return $rows
    }

    set pair_rows {}
    if {$has_pair} {
        set pair_rows [common_centroid_rows [dict get $by_name XMA] [dict get $by_name XMB] $mirror]
    }

    # MiM array, two rows facing away from each other
    proc mim_array {mims} {
        set rows {}
        if {[llength $mims] == 0} {
            return $rows
        }
        set columns [expr {int(ceil([llength $mims] / 2.0))}]
        set row {}
        foreach device $mims {
            lassign [mim_cell [dict get $device w] [dict get $device l]] \
                cell width height x0 y0 plate column
            lassign [dict get $device nodes] top bottom
            set block [new_block $width $height]
            set dx [expr {-$x0}]
            set dy [expr {-$y0}]
            dict lappend block instances [list $cell $dx $dy]
            set plate_x [expr {([lindex $plate 0] + [lindex $plate 2]) / 2 + $dx}]
            dict set block plate [list [expr {[lindex $plate 1] + $dy}] [expr {[lindex $plate 3] + $dy}]]
            dict set block column [list [expr {[lindex $column 1] + $dy}] [expr {[lindex $column 3] + $dy}]]
            dict lappend block drops [list $top [expr {$plate_x - 100}] [expr {$plate_x + 100}] plate]
            dict lappend block drops [list $bottom [expr {[lindex $column 0] + $dx}] \
                [expr {[lindex $column 2] + $dx}] column]
            lappend row $block
            if {[llength $row] == $columns} {
                lappend rows $row
                set row {}
            }
        }
        if {[llength $row] > 0} {
            lappend rows $row
        }
        return $rows
    }

    set mim_rows [mim_array $mims]

    proc row_width {blocks gap} {
        set width 0
        foreach block $blocks {
            incr width [expr {[dict get $block width] + $gap}]
        }
        return [expr {$width - $gap}]
    }

    # The pass gate moves by some 0.4 V within the first 40 ns of a load step,
    # and on the layout before this rule its wiring capacitance of 102 fF,
    # two and a half times the pass device's own gate capacitance, raised the
    # worst undershoot from 134 mV on the schematic to 160 mV (Transient Path
    # Study, Section 11.3). So each spaced net keeps two free tracks on both
    # sides in every channel, and a local net's trunk stands at its leftmost
    # pin instead of at the left edge, which shortens its tracks. The blocks
    # on a local net come first in their pool row, next to that trunk.
    set spaced {gate}
    set local  {gate}
    proc slots {nets spaced} {
        set result {}
        foreach net $nets {
            if {$net in $spaced && [llength $result] > 0} {
                lappend result "" ""
            }
            lappend result $net
            if {$net in $spaced} {
                lappend result "" ""
            }
        }
        while {[llength $result] > 0 && [lindex $result end] eq ""} {
            set result [lrange $result 0 end-1]
        }
        return $result
    }

    # pool rows, tallest blocks first
    set target 0
    foreach row $mim_rows {
        set target [expr {max($target, [row_width $row $mim_gap])}]
    }
    set ring_margin [u 2.5]
    foreach row $pair_rows {
        set target [expr {max($target, [row_width $row $unit_gap] + 2 * $ring_margin)}]
    }
    foreach block $pool {
        set target [expr {max($target, [dict get $block width])}]
    }
    # Device rows filled up to the target width, tallest blocks first, and
    # in each row the blocks on a local net first
    proc device_rows {pool target} {
        global block_gap local
        set pool [lsort -integer -decreasing -command {apply {{a b} {
            expr {[dict get $a height] - [dict get $b height]}}}} $pool]
        set rows {}
        set row {}
        foreach block $pool {
            if {[llength $row] > 0 && [row_width [concat $row [list $block]] $block_gap] > $target} {
                lappend rows $row
                set row {}
            }
            lappend row $block
        }
        if {[llength $row] > 0} {
            lappend rows $row
        }

        set ordered {}
        foreach row $rows {
            set near {}
            set far {}
            foreach block $row {
                set on 0
                foreach pin [dict get $block pins] {
                    if {[lindex $pin 0] in $local} {
                        set on 1
                    }
                }
                if {$on} {
                    lappend near $block
                } else {
                    lappend far $block
                }
            }
            lappend ordered [concat $near $far]
        }
        return $ordered
    }

    set pool_rows [device_rows $pool $target]

    # ------------------------------------------------------------------------------
    # Rows and channels
    # ------------------------------------------------------------------------------

    # Every row has a routing channel above it, except the lower MiM row, whose
    # plates drop into the channel below.
    set rows {}
    foreach row $pool_rows {
        lappend rows [dict create blocks $row gap $block_gap kind pool]
    }
    foreach row $pair_rows {
        lappend rows [dict create blocks $row gap $unit_gap kind pair]
    }
    set index 0
    foreach row $mim_rows {
        lappend rows [dict create blocks $row gap $mim_gap kind [expr {$index == 0 ? "mim_low" : "mim_high"}]]
        incr index
    }

    set channel_nets {}
    set channel 0
    set row_channel {}
    foreach row $rows {
        set kind [dict get $row kind]
        if {$kind eq "mim_low"} {
            if {$channel == 0} {
                fail "the MiM array needs a device row below it"
            }
            set target_channel [expr {$channel - 1}]
        } else {
            set target_channel $channel
            lappend channel_nets {}
            incr channel
        }
        lappend row_channel $target_channel
        set nets [lindex $channel_nets $target_channel]
        foreach block [dict get $row blocks] {
            foreach pin [dict get $block pins] {
                lappend nets [lindex $pin 0]
            }
            foreach drop [dict get $block drops] {
                lappend nets [lindex $drop 0]
            }
        }
        lset channel_nets $target_channel [lsort -unique $nets]
    }

    # trunks for nets in several channels and for every port
    set uses [dict create]
    foreach nets $channel_nets {
        foreach net $nets {
            dict incr uses $net
        }
    }
    set trunks {}
    foreach net [dict keys $uses] {
        if {[dict get $uses $net] > 1 || $net in $ports} {
            lappend trunks $net
        }
    }
    foreach net $ports {
        if {$net ni $trunks} {
            lappend trunks $net
        }
    }
    set trunk_pitch [u 1.2]
    set trunk_x [dict create]
    set index 0
    foreach net $ports {
        dict set trunk_x $net [expr {[u 1.0] + $index * $trunk_pitch}]
        incr index
    }
    foreach net [lsort $trunks] {
        if {$net in $ports || $net in $local} continue
        dict set trunk_x $net [expr {[u 1.0] + $index * $trunk_pitch}]
        incr index
    }
    set left_edge [expr {[u 1.0] + $index * $trunk_pitch + [u 1.5]}]

    # ------------------------------------------------------------------------------
    # Top cell
    # ------------------------------------------------------------------------------

    load ldo
    box values 0 0 0 0

    proc place_block {block x y} {
        foreach instance [dict get $block instances] {
            lassign $instance cell dx dy
            set px [expr {$x + $dx}]
            set py [expr {$y + $dy}]
            box values $px $py $px $py
            getcell $cell child 0 0
        }
        foreach rectangle [dict get $block rectangles] {
            lassign $rectangle layer x0 y0 x1 y1
            paint_rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
        }
        foreach tap [dict get $block taps] {
            lassign $tap tx ty
            mcon_at [expr {$x + $tx}] [expr {$y + $ty}]
        }
    }

    set track_pitch [u 0.7]
    set track_half  40
    set channel_margin [u 1.2]
    # Rows placed from the bottom, each with its routing channel above.
    # Returns the pins of each channel, the channels' heights, the boxes of
    # the pair rows' blocks and the top edge.
    proc place_rows {rows row_channel channel_nets} {
        global left_edge ring_margin spaced track_pitch channel_margin mim_gap
        set channel_pins {}
        foreach nets $channel_nets {
            lappend channel_pins {}
        }
        set channel_y {}

        set y [u 1.0]
        set pair_boxes {}
        set row_index 0
        foreach row $rows {
            set kind [dict get $row kind]
            set target_channel [lindex $row_channel $row_index]
            set blocks [dict get $row blocks]
            set height 0
            foreach block $blocks {
                set height [expr {max($height, [dict get $block height])}]
            }

            # room for the pair guard ring below the first and above the last row
            set x $left_edge
            if {$kind eq "pair"} {
                incr x $ring_margin
                if {[llength $pair_boxes] == 0} {
                    incr y $ring_margin
                }
            }
            set last_pair [expr {$kind eq "pair" && ($row_index + 1 == [llength $rows] ||
                [dict get [lindex $rows [expr {$row_index + 1}]] kind] ne "pair")}]

            set pins [lindex $channel_pins $target_channel]
            foreach block $blocks {
                if {[dict exists $block space]} {
                    incr x [expr {[dict get $block space] - [dict get $row gap]}]
                }
                place_block $block $x $y
                foreach pin [dict get $block pins] {
                    lassign $pin net px py
                    lappend pins [list $net [expr {$x + $px}] [expr {$y + $py}] metal2]
                }
                foreach drop [dict get $block drops] {
                    lassign $drop net dx0 dx1 anchor
                    lassign [dict get $block $anchor] low high
                    set from [expr {$kind eq "mim_low" ? $y + $low : $y + $high}]
                    lappend pins [list $net [expr {$x + $dx0}] $from metal4 [expr {$x + $dx1}]]
                }
                if {$kind eq "pair"} {
                    lappend pair_boxes [list $x $y [expr {$x + [dict get $block width]}] \
                        [expr {$y + [dict get $block height]}]]
                }
                incr x [expr {[dict get $block width] + [dict get $row gap]}]
            }
            lset channel_pins $target_channel $pins
            incr y $height

            if {$last_pair} {
                incr y $ring_margin
            }

            # channel above, except over the lower MiM row
            if {$target_channel == [llength $channel_y]} {
                set count [llength [slots [lindex $channel_nets $target_channel] $spaced]]
                lappend channel_y [expr {$y + $channel_margin}]
                incr y [expr {2 * $channel_margin + $count * $track_pitch}]
            } else {
                incr y $mim_gap
            }
            incr row_index
        }
        return [list $channel_pins $channel_y $pair_boxes $y]
    }

    lassign [place_rows $rows $row_channel $channel_nets] channel_pins channel_y pair_boxes top_edge

    # ------------------------------------------------------------------------------
    # Pair guard ring
    # ------------------------------------------------------------------------------

    # box of a group of blocks grown by an inset
    proc ring_box {boxes inset} {
        lassign [lindex $boxes 0] x0 y0 x1 y1
        foreach bounds $boxes {
            lassign $bounds bx0 by0 bx1 by1
            set x0 [expr {min($x0, $bx0)}]
            set y0 [expr {min($y0, $by0)}]
            set x1 [expr {max($x1, $bx1)}]
            set y1 [expr {max($y1, $by1)}]
        }
        return [list [expr {$x0 - $inset}] [expr {$y0 - $inset}] [expr {$x1 + $inset}] [expr {$y1 + $inset}]]
    }

    # p+ tap ring on the centre line of a box, contacted and strapped
    # The generator's mcon strips run into each other's spacing at the
    # corners, so they stop 0.3 um short of each end and an L of metal1 at
    # each corner closes the strap.
    proc p_ring {x0 y0 x1 y1} {
        set centre_x [expr {($x0 + $x1) / 2}]
        set centre_y [expr {($y0 + $y1) / 2}]
        set width  [expr {($x1 - $x0) * 0.005}]
        set height [expr {($y1 - $y0) * 0.005}]
        set across [expr {100.0 * ($width - 0.77) / ($width - 0.17)}]
        set up     [expr {100.0 * ($height - 0.77) / ($height - 0.17)}]
        box values $centre_x $centre_y $centre_x $centre_y
        set parameters [dict merge $sky130::ruleset [dict create \
            plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub full_metal 1 \
            viagb $across viagt $across viagr $up viagl $up]]
        sky130::guard_ring $width $height $parameters

        # The ring generator leaves a fixed bounding box on the top cell.
        property FIXED_BBOX ""

        # metal1 corners
        set half [u 0.115]
        set reach [u 0.45]
        foreach x [list $x0 $x1] inward {1 -1} {
            foreach y [list $y0 $y1] upward {1 -1} {
                set xi [expr {$x + $inward * $reach}]
                set yi [expr {$y + $upward * $reach}]
                paint_rect metal1 [expr {min($x - $half, $xi)}] [expr {$y - $half}] \
                    [expr {max($x + $half, $xi)}] [expr {$y + $half}]
                paint_rect metal1 [expr {$x - $half}] [expr {min($y - $half, $yi)}] \
                    [expr {$x + $half}] [expr {max($y + $half, $yi)}]
            }
        }
    }

    if {[llength $pair_boxes] > 0} {
        lassign [ring_box $pair_boxes [u 1.5]] ring_x0 ring_y0 ring_x1 ring_y1
        p_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

        # tie to ground from the top side
        set tie_x [expr {$ring_x0 + [u 0.8]}]
        mcon_at $tie_x $ring_y1
        set ground_net [lindex [dict get $by_name XMA nodes] 3]
        set tie_channel [lindex $row_channel [expr {[llength $pool_rows] + [llength $pair_rows] - 1}]]
        set pins [lindex $channel_pins $tie_channel]
        lappend pins [list $ground_net $tie_x $ring_y1 metal2]
        lset channel_pins $tie_channel $pins
    }

    # ------------------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------------------

    # local trunks at the leftmost pin of their net
    foreach net $local {
        if {$net ni $trunks} continue
        set xs {}
        foreach pins $channel_pins {
            foreach pin $pins {
                if {[lindex $pin 0] eq $net} {
                    lappend xs [lindex $pin 1]
                }
            }
        }
        dict set trunk_x $net [tcl::mathfunc::min {*}$xs]
    }

    # Channel routes: a metal3 track for each net, metal2 risers from the
    # pins and metal4 drops from the MiM plates. Returns the track heights.
    proc route_channels {channel_nets channel_pins channel_y trunk_x} {
        global spaced track_pitch track_half
        set track_y [dict create]
        set channel 0
        foreach nets $channel_nets pins $channel_pins {
            set base [lindex $channel_y $channel]
            set index 0
            foreach net [slots $nets $spaced] {
                if {$net ne ""} {
                    dict set track_y $channel $net [expr {$base + $index * $track_pitch + $track_half}]
                }
                incr index
            }

            # risers and drops
            set reach [dict create]
            foreach pin $pins {
                lassign $pin net px py layer px1
                set ty [dict get $track_y $channel $net]
                if {$layer eq "metal2"} {
                    via_at 1 $px $py
                    paint_rect metal2 [expr {$px - 26}] [expr {min($py, $ty)}] \
                        [expr {$px + 26}] [expr {max($py, $ty)}]
                    via_at 2 $px $ty
                    set centre $px
                } else {
                    paint_rect metal4 $px [expr {min($py, $ty - 32)}] $px1 [expr {max($py, $ty + 32)}]
                    set centre [expr {($px + $px1) / 2}]
                    via_at 3 $centre $ty
                }
                dict lappend reach $net $centre
            }

            # tracks
            foreach net $nets {
                set ty [dict get $track_y $channel $net]
                set xs [dict get $reach $net]
                if {[dict exists $trunk_x $net]} {
                    lappend xs [dict get $trunk_x $net]
                }
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - 50}]
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + 50}]
                paint_rect metal3 $x0 [expr {$ty - $track_half}] $x1 [expr {$ty + $track_half}]
                if {[dict exists $trunk_x $net]} {
                    via_at 3 [dict get $trunk_x $net] $ty
                }
            }
            incr channel
        }
        return $track_y
    }

    set track_y [route_channels $channel_nets $channel_pins $channel_y $trunk_x]

    # trunks run to the top edge, where the ports are labelled
    proc route_trunks {trunk_x track_y ports top_edge} {
        foreach net [dict keys $trunk_x] {
            set tx [dict get $trunk_x $net]
            set levels {}
            dict for {channel tracks} $track_y {
                if {[dict exists $tracks $net]} {
                    lappend levels [dict get $tracks $net]
                }
            }
            if {[llength $levels] == 0} {
                fail "port $net is not connected to any device"
            }
            set low  [expr {[tcl::mathfunc::min {*}$levels] - 40}]
            set high [expr {[tcl::mathfunc::max {*}$levels] + 40}]
            if {$net in $ports} {
                set high $top_edge
            }
            paint_rect metal4 [expr {$tx - 40}] $low [expr {$tx + 40}] $high
        }
    }

    route_trunks $trunk_x $track_y $ports $top_edge

    # ------------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------------

    # port labels on the trunks' top ends
    proc label_ports {ports trunk_x top_edge} {
        set index 1
        foreach net $ports {
            set tx [dict get $trunk_x $net]
            box values [expr {$tx - 40}] [expr {$top_edge - 80}] [expr {$tx + 40}] $top_edge
            label $net c metal4
            port make $index
            port use [expr {$net eq "VSS" ? "ground" : ($net eq "VIN" ? "power" : "signal")}]
            port class inout
            incr index
        }
    }

    label_ports $ports $trunk_x $top_edge

    # ------------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------------

    select top cell
    set bounds [box values]
    puts "ldo.tcl: block [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] um x\
     [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}] um"
    select clear
    save ldo
    gds write ldo.gds
    lef write ldo.lef

} message]
if {$status == 1} {
    puts stderr "$script_name: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
