# ==============================================================================
# pierce.tcl  Sizing of the Pierce amplifier from its crystal
# ==============================================================================

namespace eval ::rimtune::pierce {
    variable pi [expr {acos(-1)}]

    # Sizes that the sizing does not choose: the bias units (nfet_01v8 and
    # pfet_01v8 of 4 um by 4 um, deep in weak inversion at tens of nA), the
    # core's ratio K = 4, the mirror of 1:16 into the amplifier, the
    # amplifier's length and the feedback resistor of 10.2 MOhm.
    variable fixed {
        UN_W 4  UN_L 4  K_N 4
        UP_W 4  UP_L 4  M_N 16
        MA_L 1  RF_L 1500
    }

    # the amplifier's gm/ID, a share of the plateau of its table at 125 C,
    # and its drain voltage, about its gate's
    variable plateau_share 0.9
    variable drain 0.3

    # load capacitor units of about 1 pF, 0.01 um grid
    variable cap_unit 1e-12
    variable grid 0.01

    # iterations: the worst gain margin may exceed its target by this share,
    # the load capacitance seen at tt miss the rated one by this much
    variable rounds     10
    variable excess     0.03
    variable cl_allowed 0.05e-12

    # bench figures that a run must print
    variable figures {gain_margin supply_na startup_ms pull_ppm cl_seen_pf drive_nw}
}

# ------------------------------------------------------------------------------
# Crystal network
# ------------------------------------------------------------------------------

# Impedance that the motional branch sees, as {re im}, for load capacitors
# c1 and c2, the crystal's c0 with the feedback resistance rf across, and
# a transconductance gm from XIN into XOUT, at the crystal's frequency
proc ::rimtune::pierce::impedance {crystal c1 c2 rf gm} {
    variable pi
    set w [expr {2 * $pi * [dict get $crystal f]}]

    # y1 = j w c1, y2 = j w c2, ya = 1/rf + j w c0
    # z = (y1 + y2 + gm) / (y1 y2 + ya (y1 + y2 + gm))
    set nr $gm
    set ni [expr {$w * ($c1 + $c2)}]
    set ar [expr {1.0 / $rf}]
    set ai [expr {$w * [dict get $crystal c0]}]
    set dr [expr {-$w * $w * $c1 * $c2 + $ar * $nr - $ai * $ni}]
    set di [expr {$ar * $ni + $ai * $nr}]
    set scale [expr {$dr * $dr + $di * $di}]
    return [list [expr {($nr * $dr + $ni * $di) / $scale}] [expr {($ni * $dr - $nr * $di) / $scale}]]
}

# Transconductance that gives a gain margin. The negative resistance rises
# with gm to a peak and falls beyond it, so the search climbs in steps of
# 2 % from 1 nS and bisects the step that crosses.
proc ::rimtune::pierce::gm_for {crystal margin c1 c2 rf} {
    set target [expr {-$margin * [dict get $crystal rm]}]
    set low 1e-9
    set best Inf
    while {1} {
        set high [expr {$low * 1.02}]
        set value [lindex [impedance $crystal $c1 $c2 $rf $high] 0]
        if {$value <= $target} {
            break
        }
        if {$value > $best} {
            error [format "pierce: the negative resistance peaks at %.1f kOhm, below the %.1f kOhm of a gain margin of %s" \
                [expr {-$best / 1e3}] [expr {-$target / 1e3}] $margin]
        }
        set best $value
        set low $high
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [impedance $crystal $c1 $c2 $rf $middle] 0] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# highest gm/ID of one length and drain voltage of a table
proc ::rimtune::pierce::plateau {table length} {
    variable drain
    foreach candidate [dict keys $table] {
        if {$candidate == $length} {
            set sweeps [dict get $table $candidate]
            set near [lindex [lsort -real -command {apply {{a b} {
                upvar 1 drain drain
                expr {abs($a - $drain) < abs($b - $drain) ? -1 : (abs($a - $drain) > abs($b - $drain) ? 1 : 0)}
            }}} [dict keys $sweeps]] 0]
            return [tcl::mathfunc::max {*}[dict get $sweeps $near gm_id]]
        }
    }
    error "pierce: the gm/ID table has no length $length"
}

# Amplifier width for a gm at 125 C: at the plateau share of each process's
# table, the widest of the three. Returns {width gm_id current}.
proc ::rimtune::pierce::amplifier {gm length gmid} {
    variable plateau_share
    variable drain
    set width 0
    set least Inf
    foreach process {tt ss ff} {
        set table [::rimtune::gmid::load nfet_01v8 $process 125 -dir $gmid]
        set ratio [expr {$plateau_share * [plateau $table $length]}]
        set density [::rimtune::gmid::lookup nfet_01v8 $process 125 $length gm_id $ratio id_w -dir $gmid -vds $drain]
        set current [expr {$gm / $ratio}]
        set width [expr {max($width, $current / $density)}]
        set least [expr {min($least, $ratio)}]
    }
    return [list [expr {ceil($width * 2) / 2.0}] $least [expr {$gm / $least}]]
}

# res_xhigh_po_0p35 length for a resistance, heads left out
proc ::rimtune::pierce::resistor_length {resistance} {
    variable grid
    set length [expr {$resistance * (0.35 - 0.056) / 2000.0 + 0.0592}]
    return [expr {round($length / $grid) * $grid}]
}

# MiM units for a capacitance: a count of about 1 pF units and their side
proc ::rimtune::pierce::capacitor {capacitance} {
    variable cap_unit
    variable grid
    set count [expr {max(1, int(round($capacitance / $cap_unit)))}]
    set side [expr {sqrt($capacitance / $count / 2e-15) - 0.15}]
    return [list $count [expr {round($side / $grid) * $grid}]]
}

proc ::rimtune::pierce::capacitance {count side} {
    return [expr {$count * 2e-15 * ($side + 0.15) * ($side + 0.15)}]
}

# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

# Worst figures of a trial's runs: a dict corner,vdd -> figures. Returns
# the least gain margin, the highest supply and the longest start-up, each
# as {value where}.
proc ::rimtune::pierce::worst {runs} {
    set margin {}
    set supply {}
    set startup {}
    dict for {where figures} $runs {
        foreach name {gain_margin supply_na startup_ms} {
            if {![dict exists $figures $name]} {
                error "pierce: the run at $where printed no $name"
            }
        }
        set value [dict get $figures gain_margin]
        if {$margin eq "" || $value < [lindex $margin 0]} {
            set margin [list $value $where]
        }
        set value [dict get $figures supply_na]
        if {$supply eq "" || $value > [lindex $supply 0]} {
            set supply [list $value $where]
        }
        set value [dict get $figures startup_ms]
        if {$startup eq "" || $value > [lindex $startup 0]} {
            set startup [list $value $where]
        }
    }
    if {$margin eq ""} {
        error "pierce: a trial without runs"
    }
    return [list $margin $supply $startup]
}

# Choice among trials, each a dict with rb (the bias resistor's length),
# margin, supply_na and startup_ms (worst values) and cl_error (F): the
# longest resistor, so the least current, that meets the gain margin, the
# supply, the start-up and the load capacitance. Returns its index, or -1.
proc ::rimtune::pierce::choose {trials limits} {
    variable cl_allowed
    set best -1
    set index 0
    foreach trial $trials {
        set meets [expr {[dict get $trial margin] >= [dict get $limits gain_margin]
                         && [dict get $trial supply_na] <= [dict get $limits supply_max] * 1e9
                         && [dict get $trial startup_ms] <= [dict get $limits startup_max] * 1e3
                         && abs([dict get $trial cl_error]) <= $cl_allowed}]
        if {$meets && ($best < 0 || [dict get $trial rb] > [dict get [lindex $trials $best] rb])} {
            set best $index
        }
        incr index
    }
    return $best
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc ::rimtune::pierce::corners {} {
    return [::rimtune::size::corners]
}

proc ::rimtune::pierce::crystal_lines {crystal} {
    set values {}
    foreach key {f rm cm lm c0 cl} {
        lappend values "xtal_$key=[dict get $crystal $key]"
    }
    return [list ".param [join $values]"]
}

# The bench on a trial cell at every corner and supply. Returns a dict
# corner,vdd -> figures.
proc ::rimtune::pierce::measure {cell crystal_file work jobs vdds} {
    global env
    variable figures
    if {![info exists env(PDK_ROOT)]} {
        error "pierce: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set bench [::rimtune::predict::read_text [file join $::rimtune::root benches pierce_osc.sp]]
    set lines [split $bench \n]
    set body [string map [list {$ROOT/cells/pierce_crystal.inc} [file normalize $crystal_file]] \
        [join [lrange $lines 1 end] \n]]
    set decks {}
    foreach {name process temp passive} [corners] {
        foreach vdd $vdds {
            set folder [file join $work $name,$vdd]
            file mkdir $folder
            ::rimtune::ngspice::spiceinit $folder
            set header [::rimtune::spice::library_lines $library $process $passive]
            lappend header ".temp $temp" ".include [file normalize $cell]"
            set text [join [concat [lrange $lines 0 0] $header [list $body]] \n]
            set text [regsub -line {^\.param vdd=\S+$} $text ".param vdd=$vdd"]
            set handle [open [file join $folder bench.sp] w]
            puts $handle $text
            close $handle
            dict set decks $name,$vdd [file join $folder bench.sp]
        }
    }
    set results [::rimtune::ngspice::run_all $decks $jobs]
    set runs {}
    dict for {where deck} $decks {
        lassign [dict get $results $where] status output
        if {$status ne "0" || [regexp -line {^\s*(error|Error)} $output line]} {
            error "pierce: the bench failed at $where, see [file rootname $deck].log"
        }
        set found {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $figures} {
                if {![::rimtune::ngspice::number $value]} {
                    error "pierce: the bench at $where printed $name = $value"
                }
                dict set found $name $value
            }
        }
        dict set runs $where $found
    }
    return $runs
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

proc ::rimtune::pierce::say {format args} {
    puts [format $format {*}$args]
}

proc ::rimtune::pierce::fill {template sizes} {
    set header "* Generated by rimtune pierce from templates/pierce.spice; edit those, not this file."
    set text [::rimtune::size::fill $template $sizes $header]
    return [string map {"Template of the Pierce amplifier, sizes left open" "Pierce amplifier of the 32.768 kHz crystal"} $text]
}

proc ::rimtune::pierce::run {crystal_path template output args} {
    variable fixed
    variable rounds
    variable excess
    variable cl_allowed
    array set option {-gmid build/gmid -work build/pierce/size -jobs 2}
    array set option $args
    if {![string is integer -strict $option(-jobs)] || $option(-jobs) < 1} {
        error "pierce: -jobs '$option(-jobs)' is no count of at least 1"
    }
    set crystal [::rimtune::crystal::read $crystal_path]
    set target [dict get $crystal gain_margin]
    set vdds [list [dict get $crystal vdd_min] [dict get $crystal vdd_max]]
    set sizes $fixed

    # transconductance from gm_crit, the feedback resistor's loss added
    set rf [::rimtune::model::xhigh 0.35 [dict get $sizes RF_L]]
    set c [expr {2 * [dict get $crystal cl]}]
    set bare [::rimtune::crystal::gm_crit $crystal]
    set gm [gm_for $crystal $target $c $c $rf]
    say "gm_crit %.3f uS; for a gain margin of %s with Rf %.2f MOhm across, %.3f uS" \
        [expr {$bare * 1e6}] $target [expr {$rf / 1e6}] [expr {$gm * 1e6}]

    # Least current that the gm can take at all: gm/ID cannot exceed 1/VT,
    # 29.1 /V at 125 C, so a crystal beyond the supply is refused before
    # any table is read.
    set bound [expr {$gm * 8.617333e-5 * 398.15 * (1 + 2.0 / [dict get $sizes M_N])}]
    if {$bound > [dict get $crystal supply_max]} {
        error [format "pierce: the crystal needs gm %.3f uS for a gain margin of %s, which takes at least %.1f nA against the supply row's %.1f nA" \
            [expr {$gm * 1e6}] $target [expr {$bound * 1e9}] [expr {[dict get $crystal supply_max] * 1e9}]]
    }

    # amplifier at 125 C, and the least current that the gm can take
    lassign [amplifier $gm [dict get $sizes MA_L] $option(-gmid)] width ratio current
    dict set sizes MA_W $width
    set bias [expr {$current * (1 + 2.0 / [dict get $sizes M_N])}]
    say "amplifier %s um / %s um at gm/ID %.2f (125 C), %.1f nA, %.1f nA with its bias" \
        $width [dict get $sizes MA_L] $ratio [expr {$current * 1e9}] [expr {$bias * 1e9}]
    if {$bias > [dict get $crystal supply_max]} {
        error [format "pierce: the crystal needs gm %.3f uS for a gain margin of %s, which takes at least %.1f nA against the supply row's %.1f nA" \
            [expr {$gm * 1e6}] $target [expr {$bias * 1e9}] [expr {[dict get $crystal supply_max] * 1e9}]]
    }

    # first bias resistor from gm = M ln(K) / R, first capacitors at twice CL
    set resistance [expr {[dict get $sizes M_N] * log([dict get $sizes K_N]) / $gm}]
    dict set sizes RB_L [resistor_length $resistance]
    set load $c

    file delete -force $option(-work)
    file mkdir $option(-work)
    set crystal_file [file join $option(-work) crystal.inc]
    set handle [open $crystal_file w]
    puts $handle [join [crystal_lines $crystal] \n]
    close $handle

    set trials {}
    set previous {}
    for {set round 1} {$round <= $rounds} {incr round} {
        lassign [capacitor $load] count side
        dict set sizes C_N $count
        dict set sizes C_W $side
        set cell [file join $option(-work) trial_$round.spice]
        set handle [open $cell w]
        puts -nonewline $handle [fill $template $sizes]
        close $handle
        set runs [measure $cell $crystal_file [file join $option(-work) runs_$round] $option(-jobs) $vdds]
        lassign [worst $runs] margin supply startup
        set seen [expr {[dict get $runs tt,[lindex $vdds 0] cl_seen_pf] * 1e-12}]
        set cl_error [expr {$seen - [dict get $crystal cl]}]
        lappend trials [dict create rb [dict get $sizes RB_L] margin [lindex $margin 0] supply_na [lindex $supply 0] \
            startup_ms [lindex $startup 0] cl_error $cl_error sizes $sizes runs $runs \
            where [list [lindex $margin 1] [lindex $supply 1] [lindex $startup 1]]]
        say "trial %d: Rb %s um, C1 = C2 = %d x %s um; gain margin %.3f at %s, supply %.1f nA at %s, start-up %.1f ms at %s, CL seen at tt %.3f pF" \
            $round [dict get $sizes RB_L] $count $side [lindex $margin 0] [lindex $margin 1] [lindex $supply 0] \
            [lindex $supply 1] [lindex $startup 0] [lindex $startup 1] [expr {$seen * 1e12}]

        if {[lindex $margin 0] >= $target && [lindex $margin 0] <= $target * (1 + $excess)
            && abs($cl_error) <= $cl_allowed} {
            break
        }

        # next resistor by the secant of the margin against 1/R, next
        # capacitors by the load's miss, twice it for two equal capacitors
        set inverse [expr {1.0 / [dict get $sizes RB_L]}]
        set aim [expr {$target * (1 + $excess / 2)}]
        if {$previous ne "" && [lindex $previous 1] != [lindex $margin 0]} {
            lassign $previous last_inverse last_margin
            set slope [expr {([lindex $margin 0] - $last_margin) / ($inverse - $last_inverse)}]
            set next [expr {$inverse + ($aim - [lindex $margin 0]) / $slope}]
        } else {
            set next [expr {$inverse * $aim / [lindex $margin 0]}]
        }
        set previous [list $inverse [lindex $margin 0]]
        dict set sizes RB_L [format %.2f [expr {1.0 / $next}]]
        set load [expr {$load - 2 * $cl_error}]
    }

    set chosen [choose $trials $crystal]
    if {$chosen < 0} {
        set last [lindex $trials end]
        set scale [expr {$target / [dict get $last margin]}]
        error [format "pierce: no trial meets the rows; the last gives a gain margin of %.3f, so a margin of %s needs about %.0f nA against %.0f nA" \
            [dict get $last margin] $target [expr {[dict get $last supply_na] * $scale}] \
            [expr {[dict get $crystal supply_max] * 1e9}]]
    }
    set trial [lindex $trials $chosen]
    set sizes [dict get $trial sizes]
    say "chosen: trial %d, Rb %s um (%.2f MOhm nominal), MA %s um, C1 = C2 = %d x %s um (%.3f pF)" \
        [expr {$chosen + 1}] [dict get $sizes RB_L] [expr {[::rimtune::model::xhigh 0.35 [dict get $sizes RB_L]] / 1e6}] \
        [dict get $sizes MA_W] [dict get $sizes C_N] [dict get $sizes C_W] \
        [expr {[capacitance [dict get $sizes C_N] [dict get $sizes C_W]] * 1e12}]

    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle [fill $template $sizes]
    close $handle
    set handle [open [file rootname $output]_crystal.inc w]
    puts $handle "* Generated by rimtune pierce from $crystal_path; edit that, not this file."
    puts $handle "* BVD crystal of the Pierce amplifier's benches, SI units"
    puts $handle [join [crystal_lines $crystal] \n]
    close $handle
    say "wrote %s and %s" $output [file rootname $output]_crystal.inc
    return $sizes
}

# ------------------------------------------------------------------------------
# Corner table of a sign-off run
# ------------------------------------------------------------------------------

# figures of one run log of the osc bench; every figure must be there once
proc ::rimtune::pierce::read_log {path} {
    variable figures
    if {![file readable $path]} {
        error "pierce: $path is missing"
    }
    set found {}
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $figures} {
            continue
        }
        if {![::rimtune::ngspice::number $value]} {
            error "pierce: $path gives $name = '$value', which is no number"
        }
        if {[dict exists $found $name]} {
            error "pierce: $path gives $name twice"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "pierce: $path gives no $name"
        }
    }
    return $found
}

# RST table of every corner and supply of a run folder of the osc bench
proc ::rimtune::pierce::corner_table {folder commit vdds} {
    set rows {}
    foreach {name process temp passive} [corners] {
        foreach vdd $vdds {
            set figures [read_log [file join $folder ${name}_vdd_$vdd run.log]]
            lappend rows [list $name $vdd [format %.3f [dict get $figures gain_margin]] \
                [format %.1f [dict get $figures supply_na]] [format %.1f [dict get $figures startup_ms]] \
                [format %.2f [dict get $figures pull_ppm]] [format %.3f [dict get $figures cl_seen_pf]] \
                [format %.2f [dict get $figures drive_nw]]]
        }
    }
    set lines [list ".. Generated by rimtune pierce-table (rimtune/pierce.tcl) from the sign-off run of commit $commit; edit those, not this file." ""]
    lappend lines {*}[::rimtune::predict::table \
        "The osc bench of the sign-off run of commit $commit gives the figures below at each corner and supply." \
        {Corner "VDD (V)" "Gain margin" "Supply (nA)" "Start-up (ms)" "Pulling (ppm)" "CL seen (pF)" "Drive (nW)"} $rows]
    return [join $lines \n]
}
