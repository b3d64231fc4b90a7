# ==============================================================================
# size.tcl  Sizing of the LDO from a specification dict
# ==============================================================================

namespace eval ::rimtune::size {
    # Every size of the hand sizing (um, or a count for the _N and _NF
    # entries), the cell of the default specification before the crossing
    # rule widened its pass device (tests/cases/ldo_hand.spice). The sizing
    # starts from it and the rules below replace what they size; LDO Hand
    # Sizing, Section 13 lists the sizes that stay and why.
    variable hand {
        MIE1_W 1    MIE1_L 0.5  MIE2_W 0.5  MIE2_L 0.5
        MB1_W  2    MB1_L  4    MB3_W  4    MB3_L  2    MB4_W 16   MB4_NF 4
        RB_L   40   MC1_W  32   MC1_L  10
        MS1_W  1    MS1_L  0.5  MSX_W  1    MSX_L  2    MSE_W  0.5  MSE_L  0.5
        MSC_W  4    MSC_L  4    MD_W   0.5  MD_L   0.5
        MP1_W  1    MP1_L  4    MP2_W  1    MP2_L  4    MP3_W  1    MP3_L  16
        MP4_W  1    MP4_L  1    MRP_W  1    MRN_W  0.5  MR_L   0.5
        MH_W   1    MH_L   0.5
        MA_W   10   MA_L   2    ML_W   4    ML_L   4
        MX1_W  8    MX1_L  0.5  MT_W   6    CD_N   6    CO_N   6
        MP_W   50   MP_L   0.5  MP_NF  10   RD_L   270  RC_L   38   CC_N   2
        MK1_W  1    MK1_L  1    MK2_W  4    MK3_W  0.5  MK3_L  1
        MK5_W  1    MK5_L  0.5  MK6_W  4    MK7_W  0.5  MK7_L  0.5
        MK8_W  40   MK8_NF 20   MK9_W  1    MK9_L  0.5
        MK10_W 0.5  MK10_L 16   MK11_W 1    MK11_L 8    MK12_W 6
        MK13_W 20   MK13_NF 10  MK15_W 1    MK15_L 1    MK16_W 10
        MIM_W  22.2
    }

    # widths that carry a share of the bias current, drawn at the hand
    # sizing's current density or below
    variable biased {
        MB1_W MB3_W MB4_W MT_W MX1_W MA_W ML_W MP1_W MP2_W MP3_W
        MK1_W MK2_W MK3_W MK5_W MK6_W MK9_W MK10_W MK11_W MK15_W MK16_W
    }

    # the hand sizing's specification, against which the ratio rules scale
    variable anchor {
        vin_min 1.8  vout 1.2  iload_min 1e-6  iload_max 200e-6
        cload_min 0  undershoot_max 0.150
    }

    # design rules of the sizing
    variable rules {
        divider_share      0.3333
        divider_sigma      0.00208
        divider_mismatch   0.0464
        resistor_hot       0.780
        divider_grid       10
        bias_share         0.25
        bias_vgs           0.0535
        bias_ratio         4
        bias_grid          5
        ptat_hot           1.3265
        density_grid       0.5
        pass_length        0.5
        pass_gate_drop     0.2
        pass_margin        1.1
        pass_finger        5
        pass_regulation    0.00375
        pass_widths        {20 25 30 35 40 50 60 80 100 130 160}
        pass_crossings     {ss 125 sf -40 sf 125 fs -40 fs 125}
        pass_grid          0.5
        pair_mismatch      6.0
        mirror_mismatch    12.0
        offset_sigma       0.006
        cc_squares         {1 2 3 4 5 6 7 8 9 10 11 12 14 16 18 20 24}
        rc_lengths         {2 3 4 5 6 7 8 10 14 18 22 26 30 34 38 42 46 50 54 58 62 66 70 74 78 82 86 90 94 98}
        pm_margin          10
        loop_gain_limit    0.6
        clamp_slew         1.5e6
        clamp_margin       1.15
        clamp_grid         5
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
# where res_xhigh_po falls to resistor_hot of its value, and no shorter than
# the length whose mismatch stays within the divider's share of the accuracy
# budget (LDO Hand Sizing, Section 13.2).
proc ::rimtune::size::divider {spec rules} {
    set share [expr {[dict get $spec iq_max] * [dict get $rules divider_share]}]
    set needed [expr {[dict get $spec vout] / (2 * $share * [dict get $rules resistor_hot])}]
    set effective [expr {1.41 - 0.056}]
    set heads [expr {2 * 188.2 / ($effective + 1.41)}]
    set length [expr {0.0592 + ($needed - $heads) * $effective / 2000.0}]
    set matched [expr {pow(sqrt(0.5) * [dict get $rules divider_mismatch] / [dict get $rules divider_sigma], 2) / 1.41}]
    set drawn [round_up [expr {max($length, $matched)}] [dict get $rules divider_grid]]
    say "divider: %.1f kOhm a half for %.2f uA at 125 C, l %.1f um, %.1f um for mismatch, drawn %s um" \
        [expr {$needed / 1e3}] [expr {$share * 1e6}] $length $matched [number $drawn]
    return $drawn
}

# Bias current per unit of the beta multiplier that every mirror ratio of
# the cell multiplies, at 27 C on the nominal kit equation of XRB
proc ::rimtune::size::bias_current {rules length} {
    return [expr {[dict get $rules bias_vgs] / [xhigh 0.35 $length]}]
}

# Branches of the cell in units of the bias current, from its mirror ratios:
# the two core branches, the OTA tail, the two reset branches and the
# clamp's diode and comparator tail
proc ::rimtune::size::bias_units {sizes} {
    set get {{name} { upvar 1 sizes sizes; return [expr {double([dict get $sizes $name])}] }}
    set nmos [expr {[apply $get MB3_W] / [apply $get MB3_L]}]
    set pmos [expr {[apply $get MB1_W] / [apply $get MB1_L]}]
    set tail  [expr {[apply $get MT_W] / [apply $get MB3_W]}]
    set reset [expr {[apply $get MP2_W] / [apply $get MP2_L] / $nmos + [apply $get MP3_W] / [apply $get MP3_L] / $pmos}]
    set diode [expr {[apply $get MK10_W] / [apply $get MK10_L] / $pmos}]
    set clamp [expr {$diode * (1 + [apply $get MK6_W] / [apply $get MB3_L] / ([apply $get MK11_W] / [apply $get MK11_L]))}]
    return [expr {2 + $tail + $reset + $clamp}]
}

# XRB from the bias share of the quiescent budget: every branch of the bias
# together stays within it at 125 C, where the current has risen as absolute
# temperature and res_xhigh_po has fallen to resistor_hot (LDO Hand Sizing,
# Section 13.1).
proc ::rimtune::size::bias {spec rules sizes} {
    set units [bias_units $sizes]
    set share [expr {[dict get $rules bias_share] * [dict get $spec iq_max]}]
    set current [expr {$share * [dict get $rules resistor_hot] / ($units * [dict get $rules ptat_hot])}]
    set needed [expr {[dict get $rules bias_vgs] / $current}]
    set effective [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set heads [expr {2 * 188.2 / ($effective + 1.41)}]
    set length [expr {0.0592 + ($needed - $heads) * $effective / 2000.0}]
    set drawn [expr {max([dict get $rules bias_grid], [round_up $length [dict get $rules bias_grid]])}]
    say "bias: %.3f units of %.1f nA within %.2f uA at 125 C, XRB %.1f kOhm, l %.1f um, drawn %s um" \
        $units [expr {$current * 1e9}] [expr {$share * 1e6}] [expr {$needed / 1e3}] $length [number $drawn]
    return $drawn
}

# Widths that carry the bias grow with its current past the hand sizing's,
# on a grid of the factor, so that no device runs denser than there and
# every mirror ratio stays (LDO Hand Sizing, Section 13.1).
proc ::rimtune::size::density {rules sizes length} {
    variable hand
    variable biased
    set ratio [expr {[bias_current $rules $length] / [bias_current $rules [dict get $hand RB_L]]}]
    set grid [dict get $rules density_grid]
    set factor [expr {max(1.0, $grid * ceil($ratio / $grid - 1e-9))}]
    foreach name $biased {
        dict set sizes $name [expr {[dict get $hand $name] * $factor}]
    }
    set finger [expr {[dict get $hand MB4_W] / [dict get $hand MB4_NF]}]
    dict set sizes MB4_NF [expr {int(ceil([dict get $sizes MB4_W] / $finger - 1e-9))}]
    say "density: bias current %.2f times the hand sizing's, widths drawn %s times" $ratio [number $factor]
    return $sizes
}

# Lowest pass gate that the OTA gives: the tail node, VREF less the pair's
# gate-source voltage at ss, -40 C (LDO Hand Sizing, Section 13.3)
proc ::rimtune::size::gate_floor {spec rules} {
    return [expr {[dict get $spec vref] - [dict get $rules pass_gate_drop]}]
}

# Width at which the pass device, with its gate as low as the OTA can pull
# it, carries the full load and its margin at ss, -40 C and VIN minimum.
proc ::rimtune::size::pass_floor {spec rules gmid} {
    set vsg [expr {[dict get $spec vin_min] - [gate_floor $spec $rules]}]
    set length [dict get $rules pass_length]
    set dropout [expr {[dict get $spec vin_min] - [dict get $spec vout]}]
    set density [::rimtune::gmid::lookup pfet_g5v0d10v5 ss -40 $length vgs $vsg id_w -dir $gmid -vds $dropout]
    set floor [expr {[dict get $rules pass_margin] * [dict get $spec iload_max] / $density}]
    say "pass floor: %.2f uA/um at VSG %.2f V, ss, -40 C, so at least %.1f um" \
        [expr {$density * 1e6}] $vsg $floor
    return $floor
}

# trial widths of the hand sizing's list, scaled with the heaviest load
proc ::rimtune::size::trial_widths {spec rules} {
    variable anchor
    set scale [expr {double([dict get $spec iload_max]) / [dict get $anchor iload_max]}]
    set widths {}
    foreach width [dict get $rules pass_widths] {
        lappend widths [number [round_up [expr {$width * $scale}] [dict get $rules pass_grid]]]
    }
    return [lsort -real -unique $widths]
}

proc ::rimtune::size::fingers {rules width} {
    return [expr {int(ceil($width / [dict get $rules pass_finger] - 1e-9))}]
}

# Load regulation at ss, -40 C and VIN minimum for each candidate width,
# then the choice of pass_choice. Returns the width, the 10 mV crossing,
# whether the width stays below twice it, and the operating points of the
# chosen width.
proc ::rimtune::size::pass_width {spec rules sizes template work floor jobs} {
    set points [list [dict get $spec iload_min] [dict get $spec iload_max]]
    set requests {}
    foreach width [trial_widths $spec $rules] {
        dict set sizes MP_W $width
        dict set sizes MP_NF [fingers $rules $width]
        set cell [file join $work pass_$width.spice]
        write_cell $cell [fill $template $sizes "* Trial cell of rimtune size, pass width $width um"]
        dict set requests $width [list $cell ss -40 [dict get $spec vin_min] $points \
            -vout [dict get $spec vout] -vref [dict get $spec vref] -dir [file join $work op_pass_$width]]
    }
    set runs [::rimtune::spice::operating_points_all $requests $jobs]
    set table {}
    dict for {width run} $runs {
        lassign $run status result
        if {$status} {
            say "pass %5s um: no valid operating point (%s)" $width [lindex [split $result \n] 0]
            continue
        }
        set light [dict get $result [lindex $points 0] nodes VOUT]
        set heavy [dict get $result [lindex $points 1] nodes VOUT]
        set regulation [expr {abs($light - $heavy) * 1e3}]
        say "pass %5s um: load regulation %.2f mV" $width $regulation
        lappend table $width $regulation
    }
    set limit [expr {[dict get $rules pass_regulation] * [dict get $spec vout] * 1e3}]
    lassign [pass_choice $table $floor $limit] width crossing below
    set holding {}
    foreach {trial regulation} $table {
        if {$regulation <= $limit && $trial >= $floor} {
            lappend holding $trial
        }
    }
    if {$crossing eq ""} {
        say "pass: every trial width holds 10 mV, drawn %s um" [number $width]
    } else {
        say "pass: 10 mV at %.1f um, drawn %s um, %s twice that width" $crossing [number $width] \
            [expr {$below ? "below" : "NOT below"}]
    }
    return [list $width $crossing $below $holding $runs]
}

# The tail slews the pass gate after a load step, and the gate's charge grows
# with the pass width, so where the crossings widen the pass device past the
# width that the load-regulation and load-step rules give without them, the
# tail device widens by the same ratio. It is never drawn narrower than the
# density rule gives (LDO Hand Sizing, Section 14.2).
proc ::rimtune::size::tail_width {rules sizes ratio} {
    set ratio [expr {max(1.0, double($ratio))}]
    set drawn [number [round_up [expr {[dict get $sizes MT_W] * $ratio}] [dict get $rules pass_grid]]]
    say "tail: %s um, %.2f times the density rule's for the pass device's widening at the crossings" $drawn $ratio
    dict set sizes MT_W $drawn
    return $sizes
}

# Narrowest width of holding, from chosen up, that keeps the load
# regulation at vin_min within the limit at every transistor crossing of
# pass_crossings as well, two widths to a round. At the kit's sf corner the
# pass device is at its weakest and the native pair at its fastest, so the
# OTA's floor there sets the width (LDO Hand Sizing, Section 14).
proc ::rimtune::size::crossing_width {spec rules sizes template work holding chosen jobs} {
    set points [list [dict get $spec iload_min] [dict get $spec iload_max]]
    set limit [expr {[dict get $rules pass_regulation] * [dict get $spec vout] * 1e3}]
    set widths {}
    foreach width [lsort -real $holding] {
        if {$width >= $chosen} {
            lappend widths $width
        }
    }
    set best {}
    for {set index 0} {$index < [llength $widths]} {incr index 2} {
        set round [lrange $widths $index $index+1]
        set requests {}
        foreach width $round {
            dict set sizes MP_W $width
            dict set sizes MP_NF [fingers $rules $width]
            set cell [file join $work crossing_$width.spice]
            write_cell $cell [fill $template $sizes "* Trial cell of rimtune size, pass width $width um at the crossings"]
            foreach {process temperature} [dict get $rules pass_crossings] {
                dict set requests "$width $process $temperature" [list $cell $process $temperature \
                    [dict get $spec vin_min] $points -vout [dict get $spec vout] -vref [dict get $spec vref] \
                    -dir [file join $work op_crossing_${width}_${process}_$temperature]]
            }
        }
        set runs [::rimtune::spice::operating_points_all $requests $jobs]
        foreach width $round {
            set table {}
            set failed {}
            foreach {process temperature} [dict get $rules pass_crossings] {
                lassign [dict get $runs "$width $process $temperature"] status result
                if {$status && ![string match "*rejected*" $result]} {
                    error "size: pass width $width um at $process, $temperature C: [lindex [split $result \n] 0]"
                }
                if {$status} {
                    set failed [list $process $temperature [lindex [split $result \n] 0]]
                    break
                }
                set light [dict get $result [lindex $points 0] nodes VOUT]
                set heavy [dict get $result [lindex $points 1] nodes VOUT]
                lappend table [list "$process $temperature" [expr {abs($light - $heavy) * 1e3}]]
            }

            # A point refused as off its target or outside the rails is a
            # width that does not regulate there; any other failure stops.
            if {$failed ne ""} {
                lassign $failed process temperature reason
                say "pass %5s um: no valid operating point at %s, %s C (%s)" $width $process $temperature $reason
                continue
            }
            lassign [::rimtune::crossings::worst $table max] where regulation
            say "pass %5s um: load regulation %.2f mV at %s C, the worst crossing" $width $regulation \
                [join $where ", "]
            if {$best eq "" || $regulation < [lindex $best 2]} {
                set best [list $width $where $regulation]
            }
            if {$regulation <= $limit} {
                return $width
            }
        }
    }
    if {$best eq ""} {
        error "size: no trial width from $chosen um up has a valid operating point at every crossing"
    }
    error [format "size: no trial width keeps load regulation within %g mV at every crossing;\
        the best is %.2f mV at %s um (%s C)" $limit [lindex $best 2] [number [lindex $best 0]] \
        [join [lindex $best 1] ", "]]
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

# Input offset of the pair and the mirror from the kit's threshold mismatch
# coefficients (mV um), the mirror referred to the input by its gm over the
# pair's (LDO Hand Sizing, Sections 2.4 and 13.3)
proc ::rimtune::size::offset {rules sizes ratio} {
    set pair [expr {sqrt(2) * [dict get $rules pair_mismatch] / sqrt([dict get $sizes MA_W] * [dict get $sizes MA_L])}]
    set mirror [expr {sqrt(2) * [dict get $rules mirror_mismatch] / sqrt([dict get $sizes ML_W] * [dict get $sizes ML_L])}]
    return [expr {1e-3 * hypot($pair, $ratio * $mirror)}]
}

# Pair and mirror widened together, on the density grid, until the input
# offset stays within offset_sigma of VREF; ratio is the mirror's gm over
# the pair's at the operating point.
proc ::rimtune::size::pair_width {spec rules sizes ratio} {
    set allowed [expr {[dict get $rules offset_sigma] * [dict get $spec vref]}]
    set sigma [offset $rules $sizes $ratio]
    set grid [dict get $rules density_grid]
    set factor 1.0
    set widths [list [dict get $sizes MA_W] [dict get $sizes ML_W]]
    while {[offset $rules $sizes $ratio] > $allowed} {
        set factor [expr {$factor + $grid}]
        dict set sizes MA_W [expr {[lindex $widths 0] * $factor}]
        dict set sizes ML_W [expr {[lindex $widths 1] * $factor}]
    }
    say "offset: %.2f mV sigma at the input against %.2f mV, mirror gm %.3f of the pair's, pair and mirror drawn %s times" \
        [expr {$sigma * 1e3}] [expr {$allowed * 1e3}] $ratio [number $factor]
    return $sizes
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
proc ::rimtune::size::row_points {spec sizes template work jobs} {
    set cell [file join $work compensation.spice]
    write_cell $cell [fill $template $sizes "* Trial cell of rimtune size, compensation"]
    set points [row_loads $spec]
    set requests {}
    foreach {name process temperature passive} [corners] {
        foreach vdd [list [dict get $spec vin_min] [dict get $spec vin_max]] {
            dict set requests "$name $temperature $vdd" [list $cell $process $temperature $vdd $points \
                -vout [dict get $spec vout] -vref [dict get $spec vref] \
                -passive $passive -dir [file join $work op_${name}_$vdd]]
        }
    }
    set result {}
    dict for {where run} [::rimtune::spice::operating_points_all $requests $jobs] {
        lassign $run status found
        if {$status} {
            error $found
        }
        # Rc as simulated at the trial length, kept as its corner's factor
        # on the kit equation, which each candidate length then takes
        dict for {load point} $found {
            if {[dict exists $point passives rc]} {
                dict set point passives rc_factor [expr {[dict get $point passives rc]
                    / [xhigh 0.35 [dict get $sizes RC_L]]}]
                dict unset point passives rc
            }
            dict set result "$where $load" $point
        }
    }
    return $result
}

# Quiescent current at ff, 125 C, VIN maximum and the lightest load, as
# simulated and with every res_xhigh_po at 0.77 of its value, which stands
# for the temperature coefficient that ngspice-45 leaves out; the sizing
# stops where the corrected figure passes iq_max.
proc ::rimtune::size::quiescent {spec operating} {
    set load [lindex [row_loads $spec] 0]
    set key "ff_hot 125 [dict get $spec vin_max] $load"
    if {![dict exists $operating $key supply]} {
        error "size: no operating point at ff, 125 C, VIN [dict get $spec vin_max] and $load A for the quiescent row"
    }
    set simulated [expr {[dict get $operating $key supply] - $load}]
    set corrected [expr {$simulated / 0.77}]
    say "quiescent at ff, 125 C, VIN %s and %s A: %.3f uA simulated, %.3f uA with every res_xhigh_po at 0.77, against %.1f uA" \
        [dict get $spec vin_max] $load [expr {$simulated * 1e6}] [expr {$corrected * 1e6}] \
        [expr {[dict get $spec iq_max] * 1e6}]
    if {$corrected > [dict get $spec iq_max]} {
        error [format "size: the quiescent row (iq_max %.1f uA) is not met; the best is %.3f uA at ff, 125 C, VIN %s with every res_xhigh_po at 0.77" \
            [expr {[dict get $spec iq_max] * 1e6}] [expr {$corrected * 1e6}] [dict get $spec vin_max]]
    }
    return $corrected
}

# VSG at which a pass device of the width carries the current, by
# bisection on the gm/ID table
proc ::rimtune::size::pass_vsg {gmid process temp rules width current vsd} {
    set length [dict get $rules pass_length]
    set low 0.0
    set high 5.5
    if {[::rimtune::gmid::lookup pfet_g5v0d10v5 $process $temp $length vgs $high id_w -dir $gmid -vds $vsd] * $width < $current} {
        error [format "size: a %s um pass device cannot carry %.1f uA at %s, %s C" [number $width] [expr {$current * 1e6}] $process $temp]
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set density [::rimtune::gmid::lookup pfet_g5v0d10v5 $process $temp $length vgs $middle id_w -dir $gmid -vds $vsd]
        if {$density * $width < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# VSG change of the pass device from the lightest to the heaviest load, each
# with the divider's current, at tt, 125 C, where the load step is worst, and
# its gate capacitance at the light load; returns {change gate}
proc ::rimtune::size::vsg_change {gmid rules vin_min vout iload_min iload_max width divider} {
    set vsd [expr {$vin_min - $vout}]
    set from [pass_vsg $gmid tt 125 $rules $width [expr {$iload_min + $divider}] $vsd]
    set to   [pass_vsg $gmid tt 125 $rules $width [expr {$iload_max + $divider}] $vsd]
    set gate [expr {[::rimtune::gmid::lookup pfet_g5v0d10v5 tt 125 [dict get $rules pass_length] vgs $from cgg_w \
        -dir $gmid -vds $vsd] * $width}]
    return [list [expr {$to - $from}] $gate]
}

# the hand sizing's VSG change and gate capacitance
proc ::rimtune::size::vsg_change_hand {gmid rules} {
    variable anchor
    variable hand
    set divider [expr {[dict get $anchor vout] / (2 * [xhigh 1.41 [dict get $hand RD_L]])}]
    return [vsg_change $gmid $rules [dict get $anchor vin_min] [dict get $anchor vout] \
        [dict get $anchor iload_min] [dict get $anchor iload_max] [dict get $hand MP_W] $divider]
}

proc ::rimtune::size::divider_current {spec sizes} {
    return [expr {[dict get $spec vout] / (2 * [xhigh 1.41 [dict get $sizes RD_L]])}]
}

# Narrowest trial width from the load-regulation choice up whose VSG change
# exceeds the undershoot row by no more than the hand sizing's does, because
# past the edge VOUT falls by a share of that change (LDO Hand Sizing,
# Section 13.4). widths are the trial widths that hold the regulation.
proc ::rimtune::size::step_width {spec rules sizes gmid widths chosen} {
    variable anchor
    lassign [vsg_change_hand $gmid $rules] base
    set allowed [expr {$base - [dict get $anchor undershoot_max]}]
    set divider [divider_current $spec $sizes]
    set best {}
    foreach width [lsort -real $widths] {
        if {$width < $chosen} continue
        lassign [vsg_change $gmid $rules [dict get $spec vin_min] [dict get $spec vout] \
            [dict get $spec iload_min] [dict get $spec iload_max] $width $divider] change
        set excess [expr {$change - [dict get $spec undershoot_max]}]
        if {$best eq "" || $excess < [lindex $best 1]} {
            set best [list $width $excess $change]
        }
        if {$excess <= $allowed + 1e-9} {
            say "step width: VSG change %.0f mV at %s um, %.0f mV past the undershoot row against %.0f mV" \
                [expr {$change * 1e3}] [number $width] [expr {$excess * 1e3}] [expr {$allowed * 1e3}]
            return $width
        }
    }
    error [format "size: no trial width keeps the VSG change within %.0f mV of the undershoot row (%.0f mV);\
        the best is %.0f mV at %s um" [expr {$allowed * 1e3}] [expr {[dict get $spec undershoot_max] * 1e3}] \
        [expr {[lindex $best 2] * 1e3}] [number [lindex $best 0]]]
}

# Sense capacitors of the dynamic tail, scaled from the hand sizing's six
# squares by the gate's swing past the undershoot over the undershoot, and by
# Cc and the gate where they exceed the hand sizing's, at least one square
# (LDO Hand Sizing, Section 13.4)
proc ::rimtune::size::sense_squares {spec rules sizes gmid} {
    variable anchor
    variable hand
    set unit [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]
    lassign [vsg_change $gmid $rules [dict get $spec vin_min] [dict get $spec vout] [dict get $spec iload_min] \
        [dict get $spec iload_max] [dict get $sizes MP_W] [divider_current $spec $sizes]] change gate
    lassign [vsg_change_hand $gmid $rules] base base_gate
    set undershoot [dict get $spec undershoot_max]
    set base_undershoot [dict get $anchor undershoot_max]
    set swing [expr {max(0.0, $change - $undershoot) / $undershoot}]
    set base_swing [expr {($base - $base_undershoot) / $base_undershoot}]
    set load [expr {([dict get $sizes CC_N] * $unit + $gate) / ([dict get $hand CC_N] * $unit + $base_gate)}]
    set squares [expr {max(1, int(ceil([dict get $hand CD_N] * max(1.0, $load) * $swing / $base_swing - 1e-9)))}]
    say "transient path: VSG change %.0f mV at tt, 125 C, gate %.3f pF, swing %.2f of the undershoot against %.2f,\
        Cc and gate %.2f times, %d sense squares" \
        [expr {$change * 1e3}] [expr {$gate * 1e12}] $swing $base_swing $load $squares
    return $squares
}

# Output capacitor, scaled from the hand sizing's six squares with the load
# step over the undershoot row, less the smallest load capacitor, because it
# alone holds VOUT before the loop and the transient path act (LDO Hand
# Sizing, Section 13.4)
proc ::rimtune::size::output_squares {spec sizes} {
    variable anchor
    variable hand
    set unit [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]
    set step [expr {double([dict get $spec iload_max] - [dict get $spec iload_min])}]
    set base [expr {[dict get $anchor iload_max] - [dict get $anchor iload_min]}]
    set needed [expr {[dict get $hand CO_N] * $unit * $step / $base
                      * [dict get $anchor undershoot_max] / [dict get $spec undershoot_max]}]
    set squares [expr {max(0, int(ceil(($needed - [dict get $spec cload_min]) / $unit - 1e-9)))}]
    say "output capacitor: %.2f pF with the load capacitor, %d squares" [expr {$needed * 1e12}] $squares
    return $squares
}

# Clamp pull-up of units of XMB1 that carries clamp_margin times the current
# that Cc needs to follow VIN at clamp_slew, and a shunt of half as many
# units, mirrored ten times (LDO Hand Sizing, Section 13.5)
proc ::rimtune::size::clamp {rules sizes} {
    set unit [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]
    set cc [expr {[dict get $sizes CC_N] * $unit}]
    set needed [expr {$cc * [dict get $rules clamp_slew]}]
    set current [bias_current $rules [dict get $sizes RB_L]]
    set grid [dict get $rules clamp_grid]
    set pullup [expr {int(max($grid, [round_up [expr {[dict get $rules clamp_margin] * $needed / $current}] $grid]))}]
    set shunt [expr {int(max($grid, [round_up [expr {$pullup / 2.0}] $grid]))}]
    say "clamp: %.2f uA for Cc at %.1f V/us, pull-up %d units of %.1f nA, shunt %d units" \
        [expr {$needed * 1e6}] [expr {[dict get $rules clamp_slew] / 1e6}] $pullup [expr {$current * 1e9}] $shunt
    dict set sizes MK8_NF $pullup
    dict set sizes MK8_W [expr {$pullup * [dict get $sizes MB1_W]}]
    dict set sizes MK13_NF $shunt
    dict set sizes MK13_W [expr {$shunt * [dict get $sizes MB1_W]}]
    return $sizes
}

# Predicted margins of one candidate at every point and both load
# capacitors; the margin with Rc shorted is left empty unless asked for.
proc ::rimtune::size::predict {spec sizes operating {shorted 1}} {
    set rows {}
    dict for {where point} $operating {
        foreach cload [list [dict get $spec cload_min] [dict get $spec cload_max]] {
            set values [::rimtune::model::values $point $sizes $cload [point_passives $point $sizes]]
            lassign [::rimtune::model::margin $values] pm ugf
            set without {}
            if {$shorted} {
                set without [lindex [::rimtune::model::margin $values 1e-3] 0]
            }
            set product [expr {[dict get $values beta] * [dict get $values G] * [dict get $values Rc]}]
            lappend rows [list {*}$where $cload $pm $ugf $without $product]
        }
    }
    return $rows
}

# passives of a point, Rc at the candidate's length
proc ::rimtune::size::point_passives {point sizes} {
    set passives [expr {[dict exists $point passives] ? [dict get $point passives] : {}}]
    if {[dict exists $passives rc_factor]} {
        dict set passives rc [expr {[dict get $passives rc_factor] * [xhigh 0.35 [dict get $sizes RC_L]]}]
    }
    return $passives
}

# largest beta G Rc over the points, which Cc does not change
proc ::rimtune::size::loop_product {spec sizes operating} {
    set largest 0.0
    dict for {where point} $operating {
        set values [::rimtune::model::values $point $sizes [dict get $spec cload_max] [point_passives $point $sizes]]
        set largest [expr {max($largest, [dict get $values beta] * [dict get $values G] * [dict get $values Rc])}]
    }
    return $largest
}

# Predicted worst margin and largest beta G Rc of the candidates, then the
# choice of compensation_choice. Only the Rc lengths whose beta G Rc stays
# within the limit are tried, longest first, and Cc from the smallest; the
# search stops at the first candidate that holds the row, which is the one
# that the choice takes.
proc ::rimtune::size::compensation {spec rules sizes operating} {
    set needed [expr {[dict get $spec pm_min] + [dict get $rules pm_margin]}]
    set limit [dict get $rules loop_gain_limit]
    set lengths {}
    set shortest {}
    foreach length [lsort -real -decreasing [dict get $rules rc_lengths]] {
        set product [loop_product $spec [dict replace $sizes RC_L $length] $operating]
        set shortest [list $length $product]
        if {$product <= $limit} {
            lappend lengths $length $product
        }
    }
    if {[llength $lengths] == 0} {
        error [format "size: no Rc length keeps beta G Rc at most %g; the shortest, %s um, gives %.3f" \
            $limit [number [lindex $shortest 0]] [lindex $shortest 1]]
    }
    set trials {}
    set held 0
    foreach squares [lsort -integer [dict get $rules cc_squares]] {
        foreach {length product} $lengths {
            set trial [dict replace $sizes CC_N $squares RC_L $length]
            set worst [tcl::mathfunc::min {*}[lmap row [predict $spec $trial $operating 0] {lindex $row 5}]]
            lappend trials [list $squares $length $worst $product]
            if {$worst >= $needed} {
                set held 1
                break
            }
        }
        if {$held} {
            break
        }
    }
    lassign [compensation_choice $trials $needed $limit] squares length
    return [list $squares $length [predict $spec [dict replace $sizes CC_N $squares RC_L $length] $operating]]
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

proc ::rimtune::size::budgets {sizes} {
    set unit [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]
    set squares [expr {[dict get $sizes CC_N] + [dict get $sizes CD_N] + [dict get $sizes CO_N]}]
    set pitch [expr {[dict get $sizes MIM_W] + 1.6}]
    say "MiM: %d squares, %.2f pF, %.0f um2 with their spacing" $squares \
        [expr {$squares * $unit * 1e12}] [expr {$squares * $pitch * $pitch}]
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

proc ::rimtune::size::run {spec_path template output args} {
    variable hand
    variable rules
    array set option {-gmid build/gmid -work build/size -jobs 2}
    array set option $args
    if {![string is integer -strict $option(-jobs)] || $option(-jobs) < 1} {
        error "size: -jobs '$option(-jobs)' is no count of at least 1"
    }
    set spec [::rimtune::spec::read $spec_path]
    file delete -force $option(-work)
    file mkdir $option(-work)

    # bias, then the widths that carry it
    set sizes $hand
    dict set sizes RB_L [bias $spec $rules $sizes]
    set sizes [density $rules $sizes [dict get $sizes RB_L]]
    dict set sizes MP_L [dict get $rules pass_length]
    # trial compensation, which no operating point depends on
    dict set sizes CC_N 1
    dict set sizes RC_L 10

    # divider and pass device
    dict set sizes RD_L [divider $spec $rules]
    set floor [pass_floor $spec $rules $option(-gmid)]
    lassign [pass_width $spec $rules $sizes $template $option(-work) $floor $option(-jobs)] width crossing below holding runs
    # the load step's width without the crossings, against which the tail
    # follows the crossings' widening
    set unwidened [step_width $spec $rules $sizes $option(-gmid) $holding $width]
    set wide [crossing_width $spec $rules $sizes $template $option(-work) $holding $width $option(-jobs)]
    if {$wide != $width && $crossing ne ""} {
        say "pass: widened to %s um for the crossings, %s twice the 10 mV width" [number $wide] \
            [expr {$wide < 2 * $crossing ? "below" : "NOT below"}]
    }
    set chosen [step_width $spec $rules $sizes $option(-gmid) $holding $wide]
    if {$chosen != $wide && $crossing ne ""} {
        say "pass: widened to %s um for the load step, %s twice the 10 mV width" [number $chosen] \
            [expr {$chosen < 2 * $crossing ? "below" : "NOT below"}]
    }
    set width $chosen
    set points [lindex [dict get $runs $width] 1]
    dict set sizes MP_W $width
    dict set sizes MP_NF [fingers $rules $width]
    set sizes [tail_width $rules $sizes [expr {double($width) / $unwidened}]]

    # pair and mirror against the offset, at ss, -40 C and the lightest load
    set point [dict get $points [dict get $spec iload_min]]
    set ratio [expr {abs([dict get $point devices XML2 gm]) / abs([dict get $point devices XMA gm])}]
    set sizes [pair_width $spec $rules $sizes $ratio]

    # operating points and the quiescent row
    set operating [row_points $spec $sizes $template $option(-work) $option(-jobs)]
    quiescent $spec $operating

    # Compensation and transient path: the sense capacitors follow Cc and
    # load the loop, so the two are sized in turn until they agree.
    dict set sizes CO_N [output_squares $spec $sizes]
    set first [dict replace $sizes CC_N [dict get $hand CC_N]]
    dict set sizes CD_N [sense_squares $spec $rules $first $option(-gmid)]
    set settled 0
    for {set round 0} {$round < 3} {incr round} {
        lassign [compensation $spec $rules $sizes $operating] squares length rows
        dict set sizes CC_N $squares
        dict set sizes RC_L $length
        set sense [sense_squares $spec $rules $sizes $option(-gmid)]
        if {$sense == [dict get $sizes CD_N]} {
            set settled 1
            break
        }
        dict set sizes CD_N $sense
    }
    if {!$settled} {
        error "size: the compensation and the sense capacitors did not agree in 3 rounds; the last gave\
            Cc $squares squares, Rc $length um and [dict get $sizes CD_N] sense squares"
    }
    set rc [xhigh 0.35 $length]
    set cc [expr {$squares * [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]}]
    say "compensation: Cc %d squares (%.3f pF), Rc l %s um (%.1f kOhm), Rc Cc %.3f us" \
        $squares [expr {$cc * 1e12}] [number $length] [expr {$rc / 1e3}] [expr {$rc * $cc * 1e6}]
    report $spec $rows

    # start-up clamp
    set sizes [clamp $rules $sizes]
    budgets $sizes

    set header "* Generated by rimtune size $spec_path from templates/ldo.spice; edit those, not this file."
    write_cell $output [fill $template $sizes $header]
    say "wrote %s" $output
}
