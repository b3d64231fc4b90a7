# ==============================================================================
# size.tcl  Sizing of the LDO from a specification dict
# ==============================================================================

namespace eval ::rimtune::size {
    # Devices that carry no static current in regulation, and the bias and
    # transient-path devices chosen by the Transient Path Study and the start-up
    # repair, keep these sizes (um, or a count for the _N and _NF entries).
    # The clamp's pull-up XMK8 is 20 units of XMB1, about 3.5 uA at tt, above
    # the 3.0 uA that Cc needs to follow VIN at 1.5 V/us; its shunt XMK16 takes
    # ten times the 10 units of XMK13 (Transient Path Study, Section 10).
    variable fixed {
        MIE1_W 1    MIE1_L 0.5  MIE2_W 0.5  MIE2_L 0.5
        MB1_W  2    MB1_L  4    MB3_W  4    MB3_L  2    MB4_W 16   MB4_NF 4
        RB_L   40   MC1_W  32   MC1_L  10
        MS1_W  1    MS1_L  0.5  MSX_W  1    MSX_L  2    MSE_W  0.5  MSE_L  0.5
        MSC_W  4    MSC_L  4    MD_W   0.5  MD_L   0.5
        MP1_W  1    MP1_L  4    MP2_W  1    MP2_L  4    MP3_W  1    MP3_L  16
        MP4_W  1    MP4_L  1    MRP_W  1    MRN_W  0.5  MR_L   0.5
        MH_W   1    MH_L   0.5
        MX1_W  8    MX1_L  0.5  MT_W   6    CD_N   6    CO_N   6
        MK1_W  1    MK1_L  1    MK2_W  4    MK3_W  0.5  MK3_L  1
        MK5_W  1    MK5_L  0.5  MK6_W  4    MK7_W  0.5  MK7_L  0.5
        MK8_W  40   MK8_NF 20   MK9_W  1    MK9_L  0.5
        MK10_W 0.5  MK10_L 16   MK11_W 1    MK11_L 8    MK12_W 6
        MK13_W 20   MK13_NF 10  MK15_W 1    MK15_L 1    MK16_W 10
        MIM_W  22.2
    }

    # design rules of the sizing
    variable rules {
        divider_share      0.3333
        resistor_hot       0.780
        divider_grid       10
        pass_length        0.5
        pass_gate_floor    0.4
        pass_margin        1.1
        pass_finger        5
        pass_regulation    4.5e-3
        pass_widths        {20 25 30 35 40 50 60 80}
        pair_width         10
        pair_length        2
        mirror_width       4
        mirror_length      4
        cc_squares         {1 2 3 4}
        rc_lengths         {10 14 18 22 26 30 34 38 42 46 50}
        pm_margin          10
        loop_gain_limit    0.6
    }
}

# ------------------------------------------------------------------------------
# Kit equations
# ------------------------------------------------------------------------------

# kit equations of the model
proc ::rimtune::size::xhigh {width length} {
    return [::rimtune::model::xhigh $width $length]
}

proc ::rimtune::size::mim {width length} {
    return [::rimtune::model::mim $width $length]
}

proc ::rimtune::size::round_up {value grid} {
    return [expr {$grid * ceil($value / $grid - 1e-9)}]
}

proc ::rimtune::size::number {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    return [format %g $value]
}

# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

# Fills every @NAME@ of the template and expands NAME{1..@COUNT@} into that
# many numbered instances. A name without a value is an error.
proc ::rimtune::size::fill {template sizes header} {
    set handle [open $template]
    set text [read $handle]
    close $handle
    set lines [list $header]
    set paragraphs [regsub -all {\n\n+} [string trimright $text \n] \x00]
    set kept {}
    foreach paragraph [split $paragraphs \x00] {
        # the template's note on its own placeholders stays behind
        if {[string index $paragraph 0] eq "*" && [string first @ $paragraph] >= 0
            && ![regexp -line {^[^*]} $paragraph]} {
            continue
        }
        lappend kept $paragraph
    }
    set text [string map {"Template of the capacitor-less LDO, sizes left open"
        "Capacitor-less LDO, series Rc-Cc Miller compensation"} [join $kept \n\n]]
    foreach line [split $text \n] {
        if {[regexp {^(X[A-Z0-9]+)\{1\.\.@([A-Z0-9_]+)@\}(.*)$} $line -> stem name rest]} {
            if {![dict exists $sizes $name]} {
                error "size: no value for $name"
            }
            set count [dict get $sizes $name]
            for {set index 1} {$index <= $count} {incr index} {
                lappend lines [fill_line "$stem$index$rest" $sizes]
            }
            continue
        }
        lappend lines [fill_line $line $sizes]
    }
    return "[join $lines \n]\n"
}

proc ::rimtune::size::fill_line {line sizes} {
    while {[regexp {@([A-Z0-9_]+)@} $line -> name]} {
        if {![dict exists $sizes $name]} {
            error "size: no value for $name"
        }
        set line [string map [list "@$name@" [number [dict get $sizes $name]]] $line]
    }
    return $line
}

proc ::rimtune::size::write_cell {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# name, process, temperature and passives of each corner of the phase_margin row
proc ::rimtune::size::corners {} {
    return {
        tt            tt  27  typ
        tt_cold       tt  -40 typ
        tt_hot        tt  125 typ
        ss_cold       ss  -40 typ
        ss_hot        ss  125 typ
        ff_cold       ff  -40 typ
        ff_hot        ff  125 typ
        ss_cold_rclow ss  -40 low
        ff_hot_rchigh ff  125 high
    }
}

proc ::rimtune::size::say {format args} {
    puts [format $format {*}$args]
}

# Shortest divider half that keeps the divider within its share at 125 C,
# where res_xhigh_po falls to resistor_hot of its value.
proc ::rimtune::size::divider {spec rules} {
    set share [expr {[dict get $spec iq_max] * [dict get $rules divider_share]}]
    set needed [expr {[dict get $spec vout] / (2 * $share * [dict get $rules resistor_hot])}]
    set effective [expr {1.41 - 0.056}]
    set heads [expr {2 * 188.2 / ($effective + 1.41)}]
    set length [expr {0.0592 + ($needed - $heads) * $effective / 2000.0}]
    set drawn [round_up $length [dict get $rules divider_grid]]
    say "divider: %.1f kOhm a half for %.2f uA at 125 C, l %.1f um, drawn %s um" \
        [expr {$needed / 1e3}] [expr {$share * 1e6}] $length [number $drawn]
    return $drawn
}

# Width at which the pass device, with its gate as low as the OTA can pull it
# (the tail node sits near 0.31 V at ss and -40 C), carries the full load and
# its margin at ss, -40 C and VIN minimum.
proc ::rimtune::size::pass_floor {spec rules gmid} {
    set vsg [expr {[dict get $spec vin_min] - [dict get $rules pass_gate_floor]}]
    set length [dict get $rules pass_length]
    set dropout [expr {[dict get $spec vin_min] - [dict get $spec vout]}]
    set density [::rimtune::gmid::lookup pfet_g5v0d10v5 ss -40 $length vgs $vsg id_w -dir $gmid -vds $dropout]
    set floor [expr {[dict get $rules pass_margin] * [dict get $spec iload_max] / $density}]
    say "pass floor: %.2f uA/um at VSG %.2f V, ss, -40 C, so at least %.1f um" \
        [expr {$density * 1e6}] $vsg $floor
    return $floor
}

# Load regulation at ss, -40 C and VIN minimum for each candidate width,
# then the choice of pass_choice.
proc ::rimtune::size::pass_width {spec rules sizes template work floor} {
    set points [list [dict get $spec iload_min] [dict get $spec iload_max]]
    set table {}
    foreach width [dict get $rules pass_widths] {
        dict set sizes MP_W $width
        dict set sizes MP_NF [expr {int(ceil($width / [dict get $rules pass_finger]))}]
        set cell [file join $work pass_$width.spice]
        write_cell $cell [fill $template $sizes "* Trial cell of rimtune size, pass width $width um"]
        if {[catch {::rimtune::spice::operating_points $cell ss -40 [dict get $spec vin_min] $points \
                -vout [dict get $spec vout] -vref [dict get $spec vref] \
                -dir [file join $work op_pass_$width]} result]} {
            say "pass %4s um: no valid operating point (%s)" $width [lindex [split $result \n] 0]
            continue
        }
        set light [dict get $result [lindex $points 0] nodes VOUT]
        set heavy [dict get $result [lindex $points 1] nodes VOUT]
        set regulation [expr {abs($light - $heavy) * 1e3}]
        say "pass %4s um: load regulation %.2f mV" $width $regulation
        lappend table $width $regulation
    }
    lassign [pass_choice $table $floor [expr {[dict get $rules pass_regulation] * 1e3}]] width crossing below
    if {$crossing eq ""} {
        say "pass: every trial width holds 10 mV, drawn %s um" [number $width]
    } else {
        say "pass: 10 mV at %.1f um, drawn %s um, %s twice that width" $crossing [number $width] \
            [expr {$below ? "below" : "NOT below"}]
    }
    return [list $width $crossing $below]
}

# Choice of the pass width from a table of width and load regulation (mV):
# the narrowest width at or above the floor whose regulation is within the
# limit, and the width at which the regulation crosses 10 mV, by
# interpolation on a log scale between the trial widths. Where every trial
# width holds 10 mV the crossing is empty; where none holds the limit the
# choice fails with the best figure.
proc ::rimtune::size::pass_choice {table floor limit} {
    if {[llength $table] == 0} {
        error "size: no trial width has a valid operating point"
    }
    set table [lsort -real -stride 2 -index 0 $table]
    set chosen {}
    set best {}
    foreach {width regulation} $table {
        if {$best eq "" || $regulation < [lindex $best 1]} {
            set best [list $width $regulation]
        }
        if {$chosen eq "" && $regulation <= $limit && $width >= $floor} {
            set chosen $width
        }
    }
    if {$chosen eq ""} {
        error [format "size: no trial width at or above the floor of %.1f um keeps load regulation within %g mV;\
            the best is %.2f mV at %s um" $floor $limit [lindex $best 1] [number [lindex $best 0]]]
    }
    set target 10.0
    set crossing {}
    set last {}
    foreach {width regulation} $table {
        if {$last ne "" && [lindex $last 1] > $target && $regulation <= $target} {
            lassign $last last_width last_regulation
            if {$regulation <= 0} {
                set crossing $width
            } else {
                set fraction [expr {log($last_regulation / $target) / log($last_regulation / $regulation)}]
                set crossing [expr {$last_width + $fraction * ($width - $last_width)}]
            }
            break
        }
        set last [list $width $regulation]
    }
    if {$crossing eq "" && [lindex $table 1] > $target} {
        error "size: load regulation does not fall to 10 mV at any trial width"
    }
    set below [expr {$crossing eq "" || $chosen < 2 * $crossing}]
    return [list $chosen $crossing $below]
}

# loads of the phase_margin row: the lightest, a tenth of the heaviest and
# the heaviest, each once
proc ::rimtune::size::row_loads {spec} {
    set loads [list [dict get $spec iload_min] [expr {[dict get $spec iload_max] / 10}] [dict get $spec iload_max]]
    return [lsort -real -unique $loads]
}

# Operating points of the sized cell at every corner, VIN and load of the
# phase_margin row; Rc and Cc carry no DC current, so one set serves every
# candidate of the compensation.
proc ::rimtune::size::row_points {spec sizes template work} {
    set cell [file join $work compensation.spice]
    write_cell $cell [fill $template $sizes "* Trial cell of rimtune size, compensation"]
    set points [row_loads $spec]
    set result {}
    foreach {name process temperature passive} [corners] {
        foreach vdd [list [dict get $spec vin_min] [dict get $spec vin_max]] {
            set found [::rimtune::spice::operating_points $cell $process $temperature $vdd $points \
                -vout [dict get $spec vout] -vref [dict get $spec vref] \
                -passive $passive -dir [file join $work op_${name}_$vdd]]
            # Rc as simulated at the trial length, kept as its corner's factor
            # on the kit equation, which each candidate length then takes
            dict for {load point} $found {
                if {[dict exists $point passives rc]} {
                    dict set point passives rc_factor [expr {[dict get $point passives rc]
                        / [xhigh 0.35 [dict get $sizes RC_L]]}]
                    dict unset point passives rc
                }
                dict set result "$name $temperature $vdd $load" $point
            }
        }
    }
    return $result
}

# Predicted margins of one candidate at every point and both load capacitors
proc ::rimtune::size::predict {spec sizes operating} {
    set rows {}
    dict for {where point} $operating {
        foreach cload [list [dict get $spec cload_min] [dict get $spec cload_max]] {
            set passives [expr {[dict exists $point passives] ? [dict get $point passives] : {}}]
            if {[dict exists $passives rc_factor]} {
                dict set passives rc [expr {[dict get $passives rc_factor] * [xhigh 0.35 [dict get $sizes RC_L]]}]
            }
            set values [::rimtune::model::values $point $sizes $cload $passives]
            lassign [::rimtune::model::margin $values] pm ugf
            lassign [::rimtune::model::margin $values 1e-3] shorted shorted_ugf
            set product [expr {[dict get $values beta] * [dict get $values G] * [dict get $values Rc]}]
            lappend rows [list {*}$where $cload $pm $ugf $shorted $product]
        }
    }
    return $rows
}

# Predicted worst margin and largest beta G Rc of every candidate, then the
# choice of compensation_choice.
proc ::rimtune::size::compensation {spec rules sizes operating} {
    set needed [expr {[dict get $spec pm_min] + [dict get $rules pm_margin]}]
    set trials {}
    set all {}
    foreach squares [dict get $rules cc_squares] {
        foreach length [dict get $rules rc_lengths] {
            dict set sizes CC_N $squares
            dict set sizes RC_L $length
            set rows [predict $spec $sizes $operating]
            set worst [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 5}]]
            set product [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 8}]]
            lappend trials [list $squares $length $worst $product]
            dict set all "$squares $length" $rows
        }
    }
    lassign [compensation_choice $trials $needed [dict get $rules loop_gain_limit]] squares length
    return [list $squares $length [dict get $all "$squares $length"]]
}

# Smallest Cc, then the longest Rc, whose predicted worst margin is at least
# the margin needed while beta G Rc stays at or below the limit everywhere,
# so that the Rc zero lies above the crossover. trials is a list of {squares
# length worst_margin largest_product}, in any order.
proc ::rimtune::size::compensation_choice {trials needed limit} {
    if {[llength $trials] == 0} {
        error "size: no compensation candidate"
    }
    set chosen {}
    set best {}
    foreach trial $trials {
        lassign $trial squares length worst product
        if {$best eq "" || $worst > [lindex $best 2]} {
            set best $trial
        }
        if {$worst < $needed || $product > $limit} {
            continue
        }
        if {$chosen eq "" || $squares < [lindex $chosen 0]
            || ($squares == [lindex $chosen 0] && $length > [lindex $chosen 1])} {
            set chosen $trial
        }
    }
    if {$chosen eq ""} {
        lassign $best squares length worst product
        error [format "size: no candidate holds the phase_margin row with %g deg and beta G Rc at most %g;\
            the best margin is %.2f deg at %s Cc squares and Rc %s um" $needed $limit $worst $squares [number $length]]
    }
    return [lrange $chosen 0 1]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# row of the least margin; the first of equal ones
proc ::rimtune::size::worst_row {rows} {
    if {[llength $rows] == 0} {
        error "size: no predicted point"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 5] < [lindex $worst 5]} {
            set worst $row
        }
    }
    return $worst
}

proc ::rimtune::size::report {spec rows} {
    say "%-13s %5s %4s %6s %5s %9s %9s %9s %6s" corner temp vin load cload pm_deg ugf_khz rc0_deg bGRc
    foreach row [lsort -index 5 -real $rows] {
        lassign $row process temperature vdd load cload pm ugf shorted product
        say "%-13s %5s %4s %6s %5s %9.2f %9.1f %9.2f %6.3f" $process $temperature $vdd \
            [format %gu [expr {$load * 1e6}]] [format %gp [expr {$cload * 1e12}]] $pm \
            [expr {$ugf / 1e3}] $shorted $product
    }
    set worst [worst_row $rows]
    say "predicted worst margin: %.2f deg at %s (%s C), VIN %s, %s A, %s F" [lindex $worst 5] \
        [lindex $worst 0] [lindex $worst 1] [lindex $worst 2] [lindex $worst 3] [lindex $worst 4]
    set light [lsearch -all -inline -index 3 -real $rows [dict get $spec iload_min]]
    set light [lsearch -all -inline -index 4 -real $light [dict get $spec cload_max]]
    if {[llength $light] == 0} {
        error "size: no predicted point at the lightest load and the largest load capacitor"
    }
    set low 0
    foreach row $light {
        if {[lindex $row 7] < 45} { incr low }
    }
    set shorted [lsort -real [lmap row $light {lindex $row 7}]]
    say "predicted margin with Rc shorted at the light-load points: %.2f to %.2f deg, %d of %d below 45 deg" \
        [lindex $shorted 0] [lindex $shorted end] $low [llength $light]
    if {$low == 0} {
        say "the Rc-shorted fault is not catchable: no light-load point falls below 45 deg"
    }
}

proc ::rimtune::size::budgets {spec sizes operating} {
    set unit [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]
    set squares [expr {[dict get $sizes CC_N] + [dict get $sizes CD_N] + [dict get $sizes CO_N]}]
    set pitch [expr {[dict get $sizes MIM_W] + 1.6}]
    say "MiM: %d squares, %.2f pF, %.0f um2 with their spacing" $squares \
        [expr {$squares * $unit * 1e12}] [expr {$squares * $pitch * $pitch}]
    set key "ff_hot 125 [dict get $spec vin_max] [lindex [lsort -real [lmap k [dict keys $operating] {lindex $k 3}]] 0]"
    if {[dict exists $operating $key] && [dict exists $operating $key supply]} {
        set point [dict get $operating $key]
        set load [lindex $key 3]
        set iq [expr {[dict get $point supply] - $load}]
        # The divider and every current of the beta multiplier go as 1/R, the
        # law the quiescent study found for this bias, so the whole figure scales.
        say "quiescent at ff, 125 C, VIN %s and %s A: %.3f uA simulated, %.3f uA with every res_xhigh_po at 0.77, against %.1f uA" \
            [dict get $spec vin_max] $load [expr {$iq * 1e6}] [expr {$iq / 0.77 * 1e6}] \
            [expr {[dict get $spec iq_max] * 1e6}]
    }
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

proc ::rimtune::size::run {spec_path template output args} {
    variable fixed
    variable rules
    array set option {-gmid build/gmid -work build/size}
    array set option $args
    set spec [::rimtune::spec::read $spec_path]
    file delete -force $option(-work)
    file mkdir $option(-work)

    set sizes $fixed
    dict set sizes MA_W [dict get $rules pair_width]
    dict set sizes MA_L [dict get $rules pair_length]
    dict set sizes ML_W [dict get $rules mirror_width]
    dict set sizes ML_L [dict get $rules mirror_length]
    dict set sizes MP_L [dict get $rules pass_length]
    # trial compensation, which no operating point depends on
    dict set sizes CC_N 1
    dict set sizes RC_L 10

    # divider, pass device, compensation, transient path
    dict set sizes RD_L [divider $spec $rules]
    set floor [pass_floor $spec $rules $option(-gmid)]
    lassign [pass_width $spec $rules $sizes $template $option(-work) $floor] width crossing below
    dict set sizes MP_W $width
    dict set sizes MP_NF [expr {int(ceil($width / [dict get $rules pass_finger]))}]
    set operating [row_points $spec $sizes $template $option(-work)]
    lassign [compensation $spec $rules $sizes $operating] squares length rows
    dict set sizes CC_N $squares
    dict set sizes RC_L $length
    set rc [xhigh 0.35 $length]
    set cc [expr {$squares * [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]}]
    say "compensation: Cc %d squares (%.3f pF), Rc l %s um (%.1f kOhm), Rc Cc %.3f us" \
        $squares [expr {$cc * 1e12}] $length [expr {$rc / 1e3}] [expr {$rc * $cc * 1e6}]
    report $spec $rows
    budgets $spec $sizes $operating

    set header "* Generated by rimtune size $spec_path from templates/ldo.spice; edit those, not this file."
    write_cell $output [fill $template $sizes $header]
    say "wrote %s" $output
}
