# ==============================================================================
# predict.tcl  Prediction of the loop against ngspice, its report and check
# ==============================================================================

namespace eval ::rimtune::predict {
    variable pi [expr {acos(-1)}]

    # agreement targets: a difference in degrees for the margin, a ratio for the rest
    variable targets {
        gain_stage 2
        output     2
        p1         2
        p2         2
        zero       2
        ugf        1.5
        pm         10
    }
    variable names {
        gain_stage "gain-stage pole"
        output     "output pole"
        p1         "compensated pole p1"
        p2         "compensated pole p2"
        zero       "zero"
        ugf        "crossover"
        pm         "phase margin"
    }

    # largest phase error of a one-zero, two-pole fit whose poles are judged, deg
    variable fit_limit 10

    variable views   {schematic extracted}
    variable vins    {1.8 3.3}
    variable loads   {1u 20u 200u}
    variable cloads  {0 50p}

    # files whose change voids the stored runs
    variable sources {cells/ldo.spice build/ldo/ldo.gds benches/ldo_predict.tcl benches/ldo_guard.inc
                      benches/ldo_nodes.inc signoff/ldo.toml signoff/ldo.limits.toml}

    # devices of the model and their parameters, as ldo_predict.tcl prints them
    variable parameters {gm gds cgg cgs cgd id gmbs capbd cgso cgdo}
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

# corners of the phase_margin row, by the names of the sizing
proc ::rimtune::predict::corners {} {
    return [lmap {name process temperature passive} [::rimtune::size::corners] {set name}]
}

# folder name of a point and the key of its pending rows
proc ::rimtune::predict::points {} {
    variable vins
    variable loads
    variable cloads
    set result {}
    foreach vin $vins {
        foreach load $loads {
            foreach cload $cloads {
                lappend result "${load}_${cload}_$vin"
            }
        }
    }
    return $result
}

proc ::rimtune::predict::label {point} {
    lassign [split $point _] load cload vin
    if {$cload eq "0"} {
        set cload 0p
    }
    return "${load}_${cload}_${vin}V"
}

proc ::rimtune::predict::value_of {text} {
    if {![regexp {^([0-9.]+)([pu]?)$} $text -> number unit]} {
        error "prediction: '$text' is no load value"
    }
    return [expr {$number * [dict get {"" 1 p 1e-12 u 1e-6} $unit]}]
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

proc ::rimtune::predict::read_text {path} {
    if {![file readable $path]} {
        error "prediction: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# prediction.txt of one corner: a dict point -> deck -> {status ..., values {...}}
proc ::rimtune::predict::read_results {path} {
    set result {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\S+)/(loop|stage) ok$} $line -> point deck]} {
            dict set result $point $deck status ok
            dict set result $point $deck values {}
        } elseif {[regexp {^(\S+)/(loop|stage) failed (\S+)$} $line -> point deck log]} {
            dict set result $point $deck status "failed, see $log"
            dict set result $point $deck values {}
        } elseif {[regexp {^(\S+)/(loop|stage) value (\S+) (\S+)$} $line -> point deck vector value]} {
            if {![dict exists $result $point $deck status]} {
                error "prediction: $path line $number gives a value before its deck's status"
            }
            dict set result $point $deck values $vector $value
        } else {
            error "prediction: $path line $number cannot be read: '$line'"
        }
    }
    return $result
}

# one number of a deck's values, refused when missing or no number
proc ::rimtune::predict::number {values vector where} {
    if {![dict exists $values $vector]} {
        error "prediction: $where has no $vector"
    }
    set value [dict get $values $vector]
    # a complex value, printed as re,im, is refused too
    if {![::rimtune::ngspice::number $value]} {
        error "prediction: $where gives '$value' for $vector, which is no number"
    }
    return $value
}

# wrdata file of one complex vector: a list of {frequency re im}
proc ::rimtune::predict::read_curve {path} {
    set curve {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 3} {
            error "prediction: $path line $number holds [llength $words] columns, not frequency, re and im"
        }
        foreach word $words {
            if {![::rimtune::ngspice::number $word]} {
                error "prediction: $path line $number holds '$word', which is no number"
            }
        }
        lappend curve $words
    }
    if {[llength $curve] < 2} {
        error "prediction: $path holds [llength $curve] points"
    }
    return $curve
}

# ------------------------------------------------------------------------------
# Curve figures
# ------------------------------------------------------------------------------

# -3 dB frequency of a response against its value at the lowest frequency
proc ::rimtune::predict::corner_frequency {curve where} {
    lassign [lindex $curve 0] - re im
    set reference [expr {hypot($re, $im)}]
    if {$reference == 0} {
        error "prediction: $where has no response at [lindex $curve 0 0] Hz"
    }
    set target [expr {20 * log10($reference / sqrt(2))}]
    set last {}
    foreach point $curve {
        lassign $point frequency re im
        set level [expr {20 * log10(max(hypot($re, $im), 1e-300))}]
        if {$last ne "" && $level <= $target} {
            lassign $last last_frequency last_level
            set fraction [expr {($last_level - $target) / ($last_level - $level)}]
            return [expr {10 ** (log10($last_frequency) + $fraction * (log10($frequency) - log10($last_frequency)))}]
        }
        set last [list $frequency $level]
    }
    error "prediction: $where never falls 3 dB below its value at [lindex $curve 0 0] Hz"
}

# continuous phase in degrees of each point
proc ::rimtune::predict::phases {curve} {
    variable pi
    set result {}
    set previous {}
    foreach point $curve {
        lassign $point - re im
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360)}]
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# Crossover (first fall through 0 dB) and phase margin of a loop-gain curve
proc ::rimtune::predict::crossover {curve where} {
    set phases [phases $curve]
    set last {}
    foreach point $curve phase $phases {
        lassign $point frequency re im
        set level [expr {20 * log10(max(hypot($re, $im), 1e-300))}]
        if {$last ne "" && [lindex $last 1] > 0 && $level <= 0} {
            lassign $last last_frequency last_level last_phase
            set fraction [expr {$last_level / ($last_level - $level)}]
            set ugf [expr {10 ** (log10($last_frequency) + $fraction * (log10($frequency) - log10($last_frequency)))}]
            set at [expr {$last_phase + $fraction * ($phase - $last_phase)}]
            return [list [expr {180 + $at}] $ugf]
        }
        set last [list $frequency $level $phase]
    }
    error "prediction: the loop gain of $where never falls through 0 dB"
}

# band of the fit: from the lowest frequency until the loop gain falls to 0.1
proc ::rimtune::predict::band {curve} {
    set result {}
    foreach point $curve {
        lappend result $point
        lassign $point - re im
        if {hypot($re, $im) < 0.1} {
            break
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Parameters of the free sections of a product form: the log of the gain,
# of a pole and of a pair's w0, a pair's zeta, and a zero's u over its start.
proc ::rimtune::predict::unpack {sections free} {
    set parameters {}
    foreach section $sections {
        if {[lindex $section 1] ni $free} continue
        switch -- [lindex $section 0] {
            gain - pole { lappend parameters [expr {log([lindex $section 2])}] }
            pair        { lappend parameters [expr {log([lindex $section 2])}] [lindex $section 3] }
            zero        { lappend parameters 1.0 }
        }
    }
    return $parameters
}

proc ::rimtune::predict::pack {start free parameters} {
    set sections {}
    set i 0
    foreach section $start {
        lassign $section kind name
        if {$name ni $free} {
            lappend sections $section
            continue
        }
        switch -- $kind {
            gain - pole {
                lappend sections [list $kind $name [expr {exp([lindex $parameters $i])}]]
                incr i
            }
            pair {
                lappend sections [list $kind $name [expr {exp([lindex $parameters $i])}] [lindex $parameters [expr {$i + 1}]]]
                incr i 2
            }
            zero {
                lappend sections [list $kind $name [expr {[lindex $section 2] * [lindex $parameters $i]}]]
                incr i
            }
        }
    }
    return $sections
}

# log-magnitude and phase residuals of a product form against a curve
proc ::rimtune::predict::residuals {sections curve} {
    variable pi
    set result {}
    foreach point $curve {
        lassign $point frequency tr ti
        lassign [::rimtune::model::product $sections [expr {2 * $pi * $frequency}]] fr fi
        set phase [expr {atan2($fi, $fr) - atan2($ti, $tr)}]
        set phase [expr {$phase - 2 * $pi * round($phase / (2 * $pi))}]
        lappend result [expr {log(hypot($fr, $fi) / hypot($tr, $ti))}] $phase
    }
    return $result
}

proc ::rimtune::predict::cost {residual} {
    set sum 0.0
    foreach r $residual {
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

# Normal equations of a least-squares step from the columns of the
# Jacobian and the residual: {J'J, -J'r}
proc ::rimtune::predict::normal_equations {columns residual} {
    set normal {}
    set gradient {}
    foreach column $columns {
        set row {}
        foreach other $columns {
            set sum 0.0
            foreach a $column b $other {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach a $column r $residual {
            set sum [expr {$sum - $a * $r}]
        }
        lappend gradient $sum
    }
    return [list $normal $gradient]
}

# Fit of a product form to a curve by Levenberg-Marquardt, started from the
# model's sections so that each fitted singularity keeps its name. Only the
# sections named in free move; a zero's u may change sign, so the fit finds
# its half-plane. Returns the fitted sections and the largest phase error
# in degrees.
proc ::rimtune::predict::fit {curve start {free {gain p1 p2 p3 z}}} {
    variable pi
    set parameters [unpack $start $free]
    set size [llength $parameters]
    if {[llength $curve] < 2 * $size} {
        error "prediction: [llength $curve] points are too few for a fit of $size parameters"
    }
    set residual [residuals [pack $start $free $parameters] $curve]
    set cost [cost $residual]
    set damping 1e-3
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set columns {}
        for {set index 0} {$index < $size} {incr index} {
            set moved $parameters
            lset moved $index [expr {[lindex $parameters $index] + 1e-6}]
            set shifted [residuals [pack $start $free $moved] $curve]
            lappend columns [lmap a $shifted b $residual {expr {($a - $b) / 1e-6}}]
        }
        lassign [::rimtune::predict::normal_equations $columns $residual] normal gradient
        set improved 0
        set drop 0.0
        while {$damping < 1e9} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1 + $damping) + 1e-12}]
            }
            set step [solve $damped $gradient]
            set trial [lmap p $parameters d $step {expr {$p + $d}}]
            set trial_residual [residuals [pack $start $free $trial] $curve]
            set trial_cost [cost $trial_residual]
            if {$trial_cost < $cost} {
                set drop [expr {($cost - $trial_cost) / max($cost, 1e-30)}]
                set parameters $trial
                set residual $trial_residual
                set cost $trial_cost
                set damping [expr {max($damping / 3, 1e-9)}]
                set improved 1
                break
            }
            set damping [expr {$damping * 4}]
        }
        if {!$improved || $drop < 1e-9} {
            break
        }
    }
    set error 0.0
    foreach {magnitude phase} $residual {
        set error [expr {max($error, abs($phase) * 180 / $pi)}]
    }
    return [list [pack $start $free $parameters] $error]
}

# linear system by Gaussian elimination with pivoting
proc ::rimtune::predict::solve {matrix right} {
    set size [llength $right]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $right $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "prediction: the fit's equations are singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            if {$factor == 0} continue
            lset matrix $i [lmap a [lindex $matrix $i] b [lindex $matrix $column] {expr {$a - $factor * $b}}]
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# ------------------------------------------------------------------------------
# Cell and model input
# ------------------------------------------------------------------------------

# sizes of the cell that the model reads, from the committed netlist
proc ::rimtune::predict::cell_sizes {path} {
    set sizes [dict create CC_N 0 CO_N 0 CD_N 0]
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        set options {}
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set options $key $value
            }
        }
        if {[regexp {^X(CC|CO|CD)\d+$} $name -> kind]} {
            dict incr sizes ${kind}_N
            dict set sizes MIM_W [dict get $options w]
        }
        if {$name eq "XRC"} {
            dict set sizes RC_L [dict get $options l]
        }
        if {$name eq "XR1"} {
            dict set sizes RD_L [dict get $options l]
        }
    }
    foreach key {CC_N CO_N CD_N} {
        if {[dict get $sizes $key] == 0} {
            error "prediction: $path has no [string range $key 0 1] capacitor"
        }
    }
    foreach key {MIM_W RC_L RD_L} {
        if {![dict exists $sizes $key]} {
            error "prediction: $path gives no $key"
        }
    }
    return $sizes
}

# Wiring capacitance of an extracted netlist that the model takes, in F:
# the gate and rcc nets to VOUT and to the rest, VOUT to the rest, and VOUT
# to dtail, which stands beside the tail capacitor. VOUT to VSNS lies across
# the probe and is left out.
proc ::rimtune::predict::wiring {path} {
    set result [dict create gate_ground 0.0 gate_vout 0.0 rcc_ground 0.0 rcc_vout 0.0 vout_ground 0.0 vout_dtail 0.0]
    set inside 0
    set found 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "ldo"} {
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "c"} {
            continue
        }
        if {[llength $words] != 4 || ![::rimtune::ngspice::number [lindex $words 3]]} {
            error "prediction: $path line $number is no capacitor of two nets and a value: '$line'"
        }
        incr found
        set nets [lsort [string tolower [lrange $words 1 2]]]
        set value [lindex $words 3]
        foreach {pair name} {{gate vout} gate_vout {rcc vout} rcc_vout {dtail vout} vout_dtail {vout vsns} {}
                             {gate rcc} {}} {
            if {$nets eq $pair} {
                if {$name ne ""} {
                    dict set result $name [expr {[dict get $result $name] + $value}]
                }
                set nets {}
                break
            }
        }
        set ground {gate gate_ground rcc rcc_ground vout vout_ground}
        foreach net $nets {
            if {[dict exists $ground $net]} {
                set name [dict get $ground $net]
                dict set result $name [expr {[dict get $result $name] + $value}]
            }
        }
    }
    if {$found == 0} {
        error "prediction: $path holds no wiring capacitor in subckt ldo"
    }
    return $result
}

# operating point and passives of the model from a schematic loop deck
proc ::rimtune::predict::model_input {values where} {
    variable parameters
    set devices {}
    dict for {vector value} $values {
        if {[regexp {^@m\.xdut\.(\w+)\.m\S+\[(\w+)\]$} $vector -> device parameter]} {
            dict set devices [string toupper $device] $parameter [number $values $vector $where]
        }
    }
    foreach device $::rimtune::model::devices {
        foreach parameter $parameters {
            if {![dict exists $devices $device $parameter]} {
                error "prediction: $where has no $parameter of $device"
            }
        }
    }
    set vout [number $values v(vout) $where]
    set point [dict create devices $devices nodes [dict create VOUT $vout fb [number $values v(xdut.fb) $where]]]
    set divider [expr {abs([number $values vprobe#branch $where])}]
    set rc      [expr {abs([number $values vrc#branch $where])}]
    if {$divider == 0 || $rc == 0} {
        error "prediction: $where gives no current through the divider or the Rc copy"
    }
    set passives [dict create \
        rhalf [expr {[number $values v(vsns) $where] / $divider / 2}] \
        rc    [expr {0.1 / $rc}] \
        cunit [number $values {@c.xdut.xcc1.c1[capacitance]} $where]]
    return [list $point $passives]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Inside the target or not, and the measure: the difference model minus
# ngspice for the margin, the ratio model over ngspice for the rest. A zero
# in the other half-plane is outside.
proc ::rimtune::predict::compare {figure model simulated} {
    variable targets
    if {![dict exists $targets $figure]} {
        error "prediction: no target for $figure"
    }
    set target [dict get $targets $figure]
    foreach value [list $model $simulated] {
        if {![string is double -strict $value] || $value != $value} {
            error "prediction: $figure reads '$value', which is no number"
        }
    }
    if {$figure eq "pm"} {
        set difference [expr {$model - $simulated}]
        return [list [expr {abs($difference) <= $target}] $difference]
    }
    if {$model == 0 || $simulated == 0} {
        return [list 0 0]
    }
    set ratio [expr {double($model) / $simulated}]
    if {$ratio < 0} {
        return [list 0 $ratio]
    }
    return [list [expr {max($ratio, 1 / $ratio) <= $target}] $ratio]
}

# Rows of one point of one view: {figure model simulated inside measure}.
# view_decks holds this view's decks, schematic_decks the schematic's, whose
# operating point feeds the model in both views; wiring is that of the
# extracted netlist, empty on the schematic.
proc ::rimtune::predict::point_rows {sizes cload view_decks schematic_decks where curve_of {wiring {}}} {
    variable pi
    foreach deck {loop stage} {
        if {![dict exists $view_decks $deck status]} {
            error "prediction: $where has no $deck deck"
        }
        if {[dict get $view_decks $deck status] ne "ok"} {
            error "prediction: the $deck deck at $where [dict get $view_decks $deck status]"
        }
    }
    if {[dict get $schematic_decks loop status] ne "ok"} {
        error "prediction: the schematic loop deck of $where [dict get $schematic_decks loop status]"
    }
    lassign [model_input [dict get $schematic_decks loop values] "the schematic loop deck of $where"] point passives
    if {$wiring ne ""} {
        dict set passives wiring $wiring
    }
    set values [::rimtune::model::values $point $sizes $cload $passives]

    # stage benches held their point
    set stage [dict get $view_decks stage values]
    foreach {moved fixed what} {held_vout point_vout "VOUT held" driven_gate point_gate "gate driven"} {
        set shift [expr {abs([number $stage $moved "the stage deck of $where"] - [number $stage $fixed "the stage deck of $where"])}]
        if {$shift > 1e-3} {
            error "prediction: with the $what the stage deck of $where moved [format %.3g $shift] V off its point"
        }
    }

    set loop [{*}$curve_of loop]
    lassign [crossover $loop "the loop deck of $where"] pm ugf
    # The fit carries one real pole more than the model, started at twice the
    # band's top, for the poles of the cell that the model leaves out.
    set sections [::rimtune::model::sections $values]
    set band [band $loop]
    set top [lindex $band end 0]
    set extra [list pole px [expr {4 * $pi * [lindex $band end 0]}]]
    lassign [fit $band [linsert $sections end $extra] {gain p1 p2 p3 z px}] fitted fit_error
    lassign [::rimtune::model::margin $values] model_pm model_ugf
    set named [::rimtune::model::named_poles $values]

    set simulated [dict create \
        gain_stage [corner_frequency [{*}$curve_of gain_stage] "the gain-stage bench of $where"] \
        output     [corner_frequency [{*}$curve_of output] "the output bench of $where"] \
        p1 [::rimtune::model::section_frequency $fitted p1] \
        p2 [::rimtune::model::section_frequency $fitted p2] \
        zero [::rimtune::model::section_frequency $fitted z] \
        ugf $ugf pm $pm]
    set model [dict create \
        gain_stage [dict get $named gain_stage] output [dict get $named output] \
        p1 [::rimtune::model::section_frequency $sections p1] \
        p2 [::rimtune::model::section_frequency $sections p2] \
        zero [::rimtune::model::section_frequency $sections z] \
        ugf $model_ugf pm $model_pm]

    # A fit that does not follow its curve decides nothing, so its poles and
    # zero count as misses.
    variable fit_limit
    set rows {}
    variable targets
    foreach figure [dict keys $targets] {
        lassign [compare $figure [dict get $model $figure] [dict get $simulated $figure]] inside measure
        set note ""
        if {$figure in {p1 p2 zero} && $fit_error > $fit_limit} {
            set inside 0
            set note [format "fit off by up to %.1f deg" $fit_error]
        }
        # a singularity beyond the band hardly moves the fit, which then decides nothing
        if {$figure in {p1 p2 zero} && max(abs([dict get $model $figure]), abs([dict get $simulated $figure])) > $top} {
            set inside 0
            set note "beyond the fit's band, which ends at [format_figure p2 $top]"
        }
        lappend rows [list $figure [dict get $model $figure] [dict get $simulated $figure] $inside $measure $note]
    }
    set details [dict create px [::rimtune::model::section_frequency $fitted px] fit_error $fit_error]
    return [list $rows $values $loop $details]
}

# ------------------------------------------------------------------------------
# Evaluation of the stored runs
# ------------------------------------------------------------------------------

# Every row of both views. Returns {rows failures curves}: rows is a list of
# {view corner point figure model simulated inside measure}, failures the
# points that could not be judged, curves a dict view,corner,point -> {loop values}.
proc ::rimtune::predict::evaluate {folder cell} {
    variable views
    set corners [corners]
    set sizes [cell_sizes $cell]
    set results {}
    set failures {}
    foreach view $views {
        foreach corner $corners {
            set path [file join $folder $view $corner prediction.txt]
            if {[catch {read_results $path} found]} {
                lappend failures "$view $corner: $found"
                continue
            }
            dict set results $view $corner $found
        }
    }
    set rows {}
    set curves {}
    foreach view $views {
        foreach corner $corners {
            if {![dict exists $results $view $corner] || ![dict exists $results schematic $corner]} {
                continue
            }
            set wiring {}
            if {$view eq "extracted"} {
                set netlist [file join $folder $view $corner cells.spice]
                if {[catch {wiring $netlist} wiring]} {
                    lappend failures "$view $corner: $wiring"
                    continue
                }
            }
            foreach point [points] {
                set where "$view $corner [label $point]"
                if {![dict exists $results $view $corner $point]} {
                    lappend failures "$where: no result"
                    continue
                }
                if {![dict exists $results schematic $corner $point]} {
                    lappend failures "$where: no schematic result for the model"
                    continue
                }
                set directory [file join $folder $view $corner $point]
                set curve_of [list apply {{directory name} {
                    ::rimtune::predict::read_curve [file join $directory $name.txt]
                }} $directory]
                set cload [value_of [lindex [split $point _] 1]]
                if {[catch {point_rows $sizes $cload [dict get $results $view $corner $point] \
                        [dict get $results schematic $corner $point] $where $curve_of $wiring} found]} {
                    lappend failures "$where: $found"
                    continue
                }
                lassign $found point_rows values loop details
                foreach row $point_rows {
                    lappend rows [list $view $corner $point {*}$row]
                }
                dict set curves $view,$corner,$point [list $loop $values $details]
            }
        }
    }
    return [list $rows $failures $curves]
}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

proc ::rimtune::predict::key {view corner point figure} {
    return "rimtune:predict:$corner/[label $point]/$view/$figure"
}

# rimtune:predict rows of a pending file
proc ::rimtune::predict::listed {path {prefix rimtune:predict:}} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {![string match $prefix* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending: the row '$line' of $path gives no reason"
        }
        dict set result $key [string trim $reason]
    }
    return $result
}

proc ::rimtune::predict::format_figure {figure value} {
    if {$figure eq "pm"} {
        return [format "%.2f deg" $value]
    }
    set size [expr {abs($value)}]
    if {$size >= 1e6} {
        set text [format "%.3f MHz" [expr {$size / 1e6}]]
    } elseif {$size >= 1e3} {
        set text [format "%.2f kHz" [expr {$size / 1e3}]]
    } else {
        set text [format "%.2f Hz" $size]
    }
    if {$figure eq "zero"} {
        append text [expr {$value < 0 ? " left" : " right"}]
    }
    return $text
}

proc ::rimtune::predict::measure_text {figure measure} {
    if {$figure eq "pm"} {
        return [format "%+.2f deg" $measure]
    }
    return [format "%.3fx" $measure]
}

# Errors of the check: a miss that is not listed, a listed row inside its
# target or not judged at all, and every point that could not be judged.
proc ::rimtune::predict::judge {rows failures listed} {
    variable names
    set errors {}
    set judged {}
    foreach failure $failures {
        lappend errors "missing: $failure"
    }
    foreach row $rows {
        lassign $row view corner point figure model simulated inside measure note
        set key [key $view $corner $point $figure]
        dict set judged $key 1
        if {!$inside && ![dict exists $listed $key]} {
            lappend errors [format "unlisted miss: %s: %s %s predicted, %s simulated, %s%s" $key \
                [dict get $names $figure] [format_figure $figure $model] [format_figure $figure $simulated] \
                [measure_text $figure $measure] [expr {$note eq "" ? "" : ", $note"}]]
        }
        if {$inside && [dict exists $listed $key]} {
            lappend errors [format "listed but inside its target: %s (%s predicted, %s simulated)" $key \
                [format_figure $figure $model] [format_figure $figure $simulated]]
        }
    }
    dict for {key reason} $listed {
        if {![dict exists $judged $key]} {
            lappend errors "listed but not judged: $key"
        }
    }
    return $errors
}

# pending rows of every miss, for signoff/pending
proc ::rimtune::predict::miss_rows {rows} {
    variable names
    set result {}
    foreach row $rows {
        lassign $row view corner point figure model simulated inside measure note
        if {$inside} continue
        lappend result [format "%-52s %s %s predicted against %s simulated (%s%s)" \
            [key $view $corner $point $figure] [dict get $names $figure] \
            [format_figure $figure $model] [format_figure $figure $simulated] [measure_text $figure $measure] \
            [expr {$note eq "" ? "" : ", $note"}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc ::rimtune::predict::stamp {} {
    variable sources
    set lines {}
    foreach path $sources {
        if {![file readable $path]} {
            error "prediction: $path is missing"
        }
        lappend lines "[lindex [exec md5sum $path] 0] $path"
    }
    return [join $lines \n]
}

# Runs of the predict bench through signoff sim, on each view whose sources
# changed since its last run. The bench joins a copy of the configuration.
# signoff leaves its own run folders out of the copies that its faults run
# in, so the results are kept in a folder of their own, VIEW/CORNER.
proc ::rimtune::predict::measure {folder jobs} {
    variable views
    set corners [corners]
    file mkdir $folder
    set stamp [stamp]
    foreach view $views {
        set stamp_path [file join $folder stamp_$view]
        if {[file readable $stamp_path] && [read_text $stamp_path] eq $stamp} {
            puts "prediction: the $view runs of [file join $folder $view] are current"
            continue
        }
        file delete -force $stamp_path [file join $folder run_$view] [file join $folder $view]
        set config [file join $folder $view.toml]
        set handle [open $config w]
        puts $handle [read_text signoff/ldo.toml]
        puts $handle "\[\[bench\]\]"
        puts $handle "name    = \"predict\""
        puts $handle "command = \"tclsh benches/ldo_predict.tcl $view\""
        puts $handle "cell    = \"ldo\""
        close $handle
        set arguments [list sim $config predict --corner [join $corners ,] -j $jobs --out [file join $folder run_$view]]
        if {$view eq "schematic"} {
            lappend arguments --schematic
        }
        puts "prediction: signoff [join $arguments]"
        set status [catch {exec signoff {*}$arguments 2>@1} output]
        set handle [open [file join $folder signoff_$view.txt] w]
        puts $handle $output
        close $handle
        if {$status} {
            puts "prediction: signoff sim ended with a failure on the $view, see [file join $folder signoff_$view.txt]"
        }
        keep [file join $folder run_$view spec predict] [file join $folder $view]
        set handle [open $stamp_path w]
        puts -nonewline $handle $stamp
        close $handle
    }
}

# copy of what the check reads from each corner of a run: the results, the
# extracted netlist and each point's curves
proc ::rimtune::predict::keep {run store} {
    foreach corner [glob -nocomplain -directory $run -type d *] {
        set target [file join $store [file tail $corner]]
        file mkdir $target
        foreach name {prediction.txt cells.spice} {
            if {[file exists [file join $corner $name]]} {
                file copy -force [file join $corner $name] $target
            }
        }
        foreach point [glob -nocomplain -directory $corner -type d *] {
            file mkdir [file join $target [file tail $point]]
            foreach curve [glob -nocomplain -directory $point *.txt] {
                file copy -force $curve [file join $target [file tail $point]]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::rimtune::predict::khz {value} {
    return [format %.1f [expr {$value / 1e3}]]
}

proc ::rimtune::predict::table {caption header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $caption "" $rule]
    lappend lines [string trimright [join [lmap column $header width $widths {format %-*s $width $column}] "  "]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule ""
    return $lines
}

# Summary figures of one view: points inside, worst margin difference and
# worst crossover ratio with their points
proc ::rimtune::predict::summary {rows view} {
    set inside {}
    set worst_pm {0 none}
    set worst_ugf {1 none}
    foreach row $rows {
        lassign $row row_view corner point figure model simulated ok measure
        if {$row_view ne $view} continue
        set place "$corner [label $point]"
        if {![dict exists $inside $place]} {
            dict set inside $place 1
        }
        if {!$ok} {
            dict set inside $place 0
        }
        if {$figure eq "pm" && abs($measure) > abs([lindex $worst_pm 0])} {
            set worst_pm [list $measure $place]
        }
        if {$figure eq "ugf"} {
            set spread [expr {max($measure, 1 / $measure)}]
            if {$spread > max([lindex $worst_ugf 0], 1 / [lindex $worst_ugf 0])} {
                set worst_ugf [list $measure $place]
            }
        }
    }
    set count 0
    dict for {place ok} $inside {
        incr count $ok
    }
    return [list $count [dict size $inside] $worst_pm $worst_ugf]
}

proc ::rimtune::predict::report {rows failures commit plot {curves {}}} {
    variable fit_limit
    variable names
    variable targets
    variable views
    set lines [list \
        ".. Generated by bin/rimtune prediction (rimtune/predict.tcl) from build/prediction; edit those, not this file." \
        "" \
        "=======================" \
        "LDO Prediction Report" \
        "=======================" \
        "" \
        "This report holds the model of rimtune (rimtune/model.tcl) against ngspice at every" \
        "point of the phase_margin row, on the schematic and on the extracted netlist of" \
        "commit $commit. The model is the two-node loop of \"Effect of R-C Compensation on" \
        "Switching Regulation of CMOS Low Dropout Regulator\" (Section 2.1) with the dynamic" \
        "tail's capacitor as a series R-C branch at VOUT, and it reads every parameter from" \
        "the operating point of the schematic at the point in question, with Rc, the" \
        "divider and the MiM unit as simulated at the point's corner. The extracted rows" \
        "hold the same prediction against the extracted netlist." \
        "" \
        "1. Method" \
        "=========" \
        "" \
        "The crossover and the margin come from a Tian probe between VOUT and VSNS, as in" \
        "the loop bench. The gain-stage pole is the -3 dB frequency of the pass gate's" \
        "response to VREF with VOUT held at its operating point, and the output pole that" \
        "of VOUT with the pass gate driven at its operating point, both on a copy of the" \
        "cell with Cc left out." \
        "" \
        "The model's compensated poles p1 and p2 and its Rc zero are roots of the" \
        "two-node system. On the ngspice side they come from a fit of the model's" \
        "product form (gain, p1, the tail pole, p2 and p3 or a complex pair p2, the Rc" \
        "zero, the tail zero and the zero of Cgd) to the Tian loop gain from 1 Hz until" \
        "the gain falls to 0.1, by Levenberg-Marquardt on log magnitude and phase. The fit" \
        "starts at the model's values, so each singularity keeps its name, and it moves" \
        "the gain, p1, p2, p3, the Rc zero (whose sign is free) and one real pole px more" \
        "than the model has, started at twice the band's top, which takes the cell's" \
        "poles that the model leaves out. The tail pole and zero and the zero of Cgd stay" \
        "at the model's values. A pole or zero is not judged, and counts as a miss, where" \
        "the fit misses the curve's phase by more than $fit_limit deg anywhere in the band" \
        "or where it lies beyond the band's top, since the curve then hardly sets it. An" \
        "ngspice .pz analysis of the opened loop was tried at tt, 27 C, 1 uA and 0 pF on" \
        "the schematic and returned 284 poles and 284 zeros, most of them in the resistor" \
        "segments, so it is not used." \
        "" \
        "On the extracted netlist the model adds the wiring capacitance of the gate and" \
        "rcc nets and of VOUT, read from that netlist: the rcc net's capacitance to VOUT" \
        "beside Cc, the rest at the gate or at VOUT, and VOUT to dtail beside the tail" \
        "capacitor." \
        "" \
        "The targets are listed below. A miss is a row of signoff/pending under" \
        "rimtune:predict:CORNER/LOAD/VIEW/FIGURE, and make check-prediction fails when a" \
        "miss is not listed or a listed row is inside its target." \
        ""]
    set target_rows {}
    foreach figure [dict keys $targets] {
        set target [dict get $targets $figure]
        lappend target_rows [list [dict get $names $figure] \
            [expr {$figure eq "pm" ? "within $target deg" : "within a factor of $target"}]]
    }
    lappend target_rows [list "zero, sign" "in the same half-plane"]
    lappend lines {*}[table "The agreement targets are these." {figure target} $target_rows]

    lappend lines "2. Summary" "==========" ""
    set summary_rows {}
    foreach view $views {
        lassign [summary $rows $view] count total worst_pm worst_ugf
        lappend summary_rows [list $view "$count of $total" \
            [format "%+.2f deg at %s" {*}$worst_pm] [format "%.3fx at %s" {*}$worst_ugf]]
    }
    lappend lines {*}[table "The points inside every target and the worst margin difference and crossover ratio (model over ngspice) are these." \
        {view "points inside" "worst margin difference" "worst crossover ratio"} $summary_rows]
    if {[llength $failures] > 0} {
        lappend lines "The following points could not be judged, and the check fails on them." ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines ""
    }
    set misses [miss_rows $rows]
    if {[llength $misses] == 0} {
        lappend lines "No figure is outside its target." ""
    } else {
        lappend lines "[llength $misses] figures are outside their targets. Each is a row of signoff/pending." "" "::" ""
        foreach miss $misses {
            lappend lines "   $miss"
        }
        lappend lines ""
    }
    if {$plot ne ""} {
        lappend lines "The worst point's loop gain, model and ngspice, is plotted in [file tail $plot]." "" \
            ".. image:: [file tail $plot]" ""
    }

    set section 3
    foreach view $views {
        set title "$section. [string totitle $view]"
        lappend lines $title [string repeat = [string length $title]] ""
        set by {}
        foreach row $rows {
            lassign $row row_view corner point figure model simulated ok measure
            if {$row_view ne $view} continue
            dict set by "$corner [label $point]" $figure [list $model $simulated $ok $measure]
        }
        foreach kind {poles loop} {
            set table_rows {}
            dict for {place figures} $by {
                set row [split $place]
                lassign $row corner label
                set chosen [expr {$kind eq "poles" ? {gain_stage output p1 p2 zero} : {ugf pm}}]
                foreach figure $chosen {
                    lassign [dict get $figures $figure] model simulated ok measure
                    set mark [expr {$ok ? "" : " *"}]
                    if {$figure eq "pm"} {
                        lappend row [format %.1f $model] [format %.1f $simulated] "[format %+.1f $measure]$mark"
                    } elseif {$figure eq "p1"} {
                        lappend row [format %.1f $model] [format %.1f $simulated] "[format %.2f $measure]$mark"
                    } else {
                        lappend row [khz $model] [khz $simulated] "[format %.2f $measure]$mark"
                    }
                }
                if {$kind eq "poles"} {
                    foreach key [dict keys $curves "$view,$corner,*"] {
                        if {[label [lindex [split $key ,] 2]] eq $label} {
                            set details [lindex [dict get $curves $key] 2]
                            lappend row [khz [dict get $details px]] [format %.1f [dict get $details fit_error]]
                        }
                    }
                }
                lappend table_rows $row
            }
            if {$kind eq "poles"} {
                set header {corner point "fg m" "fg s" ratio "fo m" "fo s" ratio "p1 m" "p1 s" ratio
                            "p2 m" "p2 s" ratio "z m" "z s" ratio "px s" "fit deg"}
                set caption "The poles and the zero on the $view are these, in kHz and p1 in Hz: fg the gain-stage pole, fo the output pole, m the model, s ngspice, a negative zero in the left half-plane, * outside the target, px the fit's pole beyond the model and fit deg its largest phase error."
            } else {
                set header {corner point "ugf m" "ugf s" ratio "pm m" "pm s" difference}
                set caption "The crossover in kHz and the margin in degrees on the $view are these."
            }
            lappend lines {*}[table $caption $header $table_rows]
        }
        unset by
        incr section
    }
    return [join $lines \n]\n
}

# gnuplot script and data of the Bode plot of one point
proc ::rimtune::predict::bode {folder plot title loop values} {
    variable pi
    set data [file join $folder bode.dat]
    set handle [open $data w]
    set model_curve [::rimtune::model::curve $values [lmap point $loop {lindex $point 0}]]
    set simulated_phases [phases $loop]
    set model_phases [phases $model_curve]
    foreach point $loop model $model_curve sp $simulated_phases mp $model_phases {
        lassign $point frequency re im
        lassign $model - mr mi
        puts $handle [format "%.6e %.4f %.4f %.4f %.4f" $frequency \
            [expr {20 * log10(max(hypot($re, $im), 1e-300))}] $sp \
            [expr {20 * log10(max(hypot($mr, $mi), 1e-300))}] $mp]
    }
    close $handle
    set script [file join $folder bode.gp]
    set handle [open $script w]
    puts $handle "# Generated by rimtune/predict.tcl"
    puts $handle "set terminal pngcairo size 900,700 font 'Sans,10' noenhanced"
    puts $handle "set output '$plot'"
    puts $handle "set multiplot layout 2,1 title '$title'"
    puts $handle "set logscale x"
    puts $handle "set grid"
    puts $handle "set xrange \[1:1e9\]"
    puts $handle "set ylabel 'loop gain (dB)'"
    puts $handle "plot '$data' using 1:2 with lines lw 2 title 'ngspice (Tian probe)', '' using 1:4 with lines dt 2 lw 2 title 'model'"
    puts $handle "set ylabel 'phase (deg)'"
    puts $handle "set xlabel 'frequency (Hz)'"
    puts $handle "plot '$data' using 1:3 with lines lw 2 title 'ngspice (Tian probe)', '' using 1:5 with lines dt 2 lw 2 title 'model'"
    puts $handle "unset multiplot"
    close $handle
    exec gnuplot $script
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# Runs what is stale, evaluates, and either writes the report or checks the
# pending list. Returns the exit status.
proc ::rimtune::predict::run {mode args} {
    array set option {-folder build/prediction -cell cells/ldo.spice -pending signoff/pending
                      -jobs 2 -out doc/prediction.rst -plot doc/prediction_bode.png -commit ""}
    array set option $args
    measure $option(-folder) $option(-jobs)
    lassign [evaluate $option(-folder) $option(-cell)] rows failures curves
    set errors [judge $rows $failures [listed $option(-pending)]]

    if {$mode eq "report"} {
        # worst point: the largest margin difference on the extracted netlist
        set worst {}
        foreach row $rows {
            lassign $row view corner point figure model simulated ok measure
            if {$view eq "extracted" && $figure eq "pm" && ($worst eq "" || abs($measure) > abs([lindex $worst 0]))} {
                set worst [list $measure $corner $point]
            }
        }
        set plot ""
        if {$worst ne ""} {
            lassign $worst measure corner point
            set plot $option(-plot)
            lassign [dict get $curves extracted,$corner,$point] loop values
            bode $option(-folder) [file normalize $plot] \
                "Loop gain at $corner, [string map {_ {, }} [label $point]], extracted" $loop $values
        }
        set handle [open $option(-out) w]
        puts -nonewline $handle [report $rows $failures $option(-commit) $plot $curves]
        close $handle
        puts "prediction: wrote $option(-out)"
    }

    foreach view {schematic extracted} {
        lassign [summary $rows $view] count total worst_pm worst_ugf
        puts [format "prediction %s: %d of %d points inside every target; worst margin difference %+.2f deg at %s; worst crossover ratio %.3fx at %s" \
            $view $count $total {*}$worst_pm {*}$worst_ugf]
    }
    foreach miss [miss_rows $rows] {
        puts "miss: $miss"
    }
    return [verdict prediction $errors $option(-pending)]
}

# last lines of a check against signoff/pending, and its exit status
proc ::rimtune::predict::verdict {name errors pending} {
    foreach error $errors {
        puts "FAILED $error"
    }
    if {[llength $errors] > 0} {
        puts "$name check: FAILED, [llength $errors] errors"
        return 1
    }
    puts "$name check: passed, every miss is listed in $pending"
    return 0
}
