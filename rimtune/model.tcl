# ==============================================================================
# model.tcl  Small-signal model of the LDO loop
# ==============================================================================

namespace eval ::rimtune::model {
    variable pi [expr {acos(-1)}]

    # devices whose operating point the model reads
    variable devices {XMA XMB XML2 XMP XMX1}
}

# ------------------------------------------------------------------------------
# Kit equations
# ------------------------------------------------------------------------------

# res_xhigh_po body and heads at 2000 Ohm per square
proc ::rimtune::model::xhigh {width length} {
    set effective [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    return [expr {2000.0 * ($length - 0.0592) / $effective + 2 * 188.2 / ($effective + 1.41)}]
}

# cap_mim_m3_1 unit at 2 fF/um2 with the kit's 0.15 um growth of each side
proc ::rimtune::model::mim {width length} {
    return [expr {2e-15 * ($width + 0.15) * ($length + 0.15)}]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Model parameters of one operating point. point is a dict of the
# operating-point reader (nodes, devices), sizes the cell's sizes, cload the
# load capacitor. passives may hold rc, rhalf and cunit as simulated at the
# point's corner; without them the nominal kit equations stand in. It may
# also hold the wiring capacitance of an extracted netlist (wiring_capacitance).
proc ::rimtune::model::values {point sizes cload {passives {}}} {
    variable devices
    foreach device $devices {
        if {![dict exists $point devices $device]} {
            error "model: no operating point of $device"
        }
    }
    set parameters [dict get $point devices]
    foreach {device parameter} {XMA gm XMB gm XMA gds XMB gds XML2 gds XMP gm XMP gds
                                XMP cgg XMP cgd XMX1 gds} {
        if {![dict exists $parameters $device $parameter]} {
            error "model: no $parameter of $device in the operating point"
        }
    }
    set get {{device parameter} {
        upvar 1 parameters parameters
        if {[dict exists $parameters $device $parameter]} {
            return [expr {abs([dict get $parameters $device $parameter])}]
        }
        return 0.0
    }}

    set unit  [expr {[dict exists $passives cunit] ? [dict get $passives cunit]
                     : [mim [dict get $sizes MIM_W] [dict get $sizes MIM_W]]}]
    set rhalf [expr {[dict exists $passives rhalf] ? [dict get $passives rhalf]
                     : [xhigh 1.41 [dict get $sizes RD_L]]}]
    set rc    [expr {[dict exists $passives rc] ? [dict get $passives rc]
                     : [xhigh 0.35 [dict get $sizes RC_L]]}]

    set values [dict create]
    dict set values G  [expr {([apply $get XMA gm] + [apply $get XMB gm]) / 2}]
    dict set values gp [apply $get XMP gm]

    # gain stage: Rop = 1/g1, Cop = C1 + Cgd
    dict set values g1 [expr {[apply $get XML2 gds] + [apply $get XMB gds]}]
    set C1 [expr {[apply $get XMP cgg] - [apply $get XMP cgd] + [apply $get XMP cgso]}]
    foreach device {XML2 XMB} {
        set C1 [expr {$C1 + [apply $get $device cgdo] + [apply $get $device capbd]}]
    }
    dict set values C1  $C1
    dict set values Cgd [expr {[apply $get XMP cgd] + [apply $get XMP cgdo]}]

    # output: Rx = 1/g2, Cout = C2 + Cgd
    dict set values g2 [expr {[apply $get XMP gds] + 1 / (2 * $rhalf)}]
    dict set values C2 [expr {$cload + [dict get $sizes CO_N] * $unit + [apply $get XMP capbd]}]

    # Dynamic tail: its capacitor reaches ground through the switch and the
    # pair's sources, both in common mode, so it loads VOUT alone.
    dict set values Ct [expr {[dict get $sizes CD_N] * $unit}]
    set sources [expr {[apply $get XMA gm] + [apply $get XMA gmbs] + [apply $get XMB gm] + [apply $get XMB gmbs]}]
    dict set values Rt [expr {1 / $sources + 1 / [apply $get XMX1 gds]}]

    # Wiring of an extracted netlist. The rcc net's capacitance to ground is
    # put at the gate, because Rc times it lies near 10 MHz, and its
    # capacitance to VOUT stays beside Cc when Cc is opened (Ccw).
    set wiring [expr {[dict exists $passives wiring] ? [dict get $passives wiring] : {}}]
    foreach name {gate_ground gate_vout rcc_ground rcc_vout vout_ground vout_dtail} {
        set $name [expr {[dict exists $wiring $name] ? [dict get $wiring $name] : 0.0}]
    }
    dict set values C1  [expr {[dict get $values C1] + $gate_ground + $rcc_ground}]
    dict set values Cgd [expr {[dict get $values Cgd] + $gate_vout}]
    dict set values C2  [expr {[dict get $values C2] + $vout_ground}]
    dict set values Ct  [expr {[dict get $values Ct] + $vout_dtail}]
    dict set values Ccw $rcc_vout

    # compensation and feedback
    dict set values Cc [expr {[dict get $sizes CC_N] * $unit}]
    dict set values Rc $rc
    set nodes [dict get $point nodes]
    dict set values beta [expr {[dict get $nodes fb] / [dict get $nodes VOUT]}]
    return $values
}

# ------------------------------------------------------------------------------
# Polynomials in s, lowest power first
# ------------------------------------------------------------------------------

proc ::rimtune::model::padd {a b} {
    set result {}
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        set x [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set y [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        lappend result [expr {$x + $y}]
    }
    return $result
}

proc ::rimtune::model::pmul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set j 0} {$j < [llength $b]} {incr j} {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + [lindex $a $i] * [lindex $b $j]}]
        }
    }
    return $result
}

proc ::rimtune::model::pscale {a factor} {
    return [lmap x $a {expr {$x * $factor}}]
}

# highest zero coefficients dropped
proc ::rimtune::model::ptrim {a} {
    while {[llength $a] > 1 && [lindex $a end] == 0} {
        set a [lrange $a 0 end-1]
    }
    return $a
}

# value at s = j w as {re im}
proc ::rimtune::model::peval {a w} {
    set re 0.0
    set im 0.0
    set power_re 1.0
    set power_im 0.0
    foreach coefficient $a {
        set re [expr {$re + $coefficient * $power_re}]
        set im [expr {$im + $coefficient * $power_im}]
        lassign [list [expr {-$power_im * $w}] [expr {$power_re * $w}]] power_re power_im
    }
    return [list $re $im]
}

# Roots by Durand-Kerner on s scaled to 1/scale, returned as {re im} pairs in
# rad/s, sorted by magnitude.
proc ::rimtune::model::roots {a {scale 1e6}} {
    set a [ptrim $a]
    set degree [expr {[llength $a] - 1}]
    if {$degree < 1} {
        return {}
    }
    set scaled {}
    for {set i 0} {$i <= $degree} {incr i} {
        lappend scaled [expr {[lindex $a $i] * $scale ** $i}]
    }
    set lead [lindex $scaled end]
    set monic [lmap x $scaled {expr {$x / $lead}}]
    set guesses {}
    for {set i 0} {$i < $degree} {incr i} {
        lappend guesses [list [expr {0.4 ** $i * cos(0.9 + $i)}] [expr {0.4 ** $i * sin(0.9 + $i)}]]
    }
    # radius from the coefficients keeps the start inside a sane range
    set radius 1.0
    for {set i 0} {$i < $degree} {incr i} {
        set radius [expr {max($radius, abs([lindex $monic $i]) ** (1.0 / ($degree - $i)))}]
    }
    set guesses [lmap g $guesses {list [expr {[lindex $g 0] * $radius}] [expr {[lindex $g 1] * $radius}]}]
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set moved 0.0
        set next {}
        for {set i 0} {$i < $degree} {incr i} {
            lassign [lindex $guesses $i] zr zi
            # monic polynomial at z by Horner
            set vr 1.0
            set vi 0.0
            for {set k [expr {$degree - 1}]} {$k >= 0} {incr k -1} {
                lassign [list [expr {$vr * $zr - $vi * $zi + [lindex $monic $k]}] [expr {$vr * $zi + $vi * $zr}]] vr vi
            }
            set dr 1.0
            set di 0.0
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $i} continue
                lassign [lindex $guesses $j] wr wi
                set er [expr {$zr - $wr}]
                set ei [expr {$zi - $wi}]
                lassign [list [expr {$dr * $er - $di * $ei}] [expr {$dr * $ei + $di * $er}]] dr di
            }
            set scale2 [expr {$dr * $dr + $di * $di}]
            if {$scale2 == 0} {
                set scale2 1e-300
            }
            set qr [expr {($vr * $dr + $vi * $di) / $scale2}]
            set qi [expr {($vi * $dr - $vr * $di) / $scale2}]
            lappend next [list [expr {$zr - $qr}] [expr {$zi - $qi}]]
            set moved [expr {max($moved, hypot($qr, $qi) / max(hypot($zr, $zi), 1e-300))}]
        }
        set guesses $next
        if {$moved < 1e-13} {
            break
        }
    }
    set result {}
    foreach g $guesses {
        lassign $g zr zi
        if {abs($zi) < 1e-9 * hypot($zr, $zi)} {
            set zi 0.0
        }
        lappend result [list [expr {$zr * $scale}] [expr {$zi * $scale}]]
    }
    return [lsort -real -command {apply {{x y} {
        expr {hypot([lindex $x 0], [lindex $x 1]) < hypot([lindex $y 0], [lindex $y 1]) ? -1 : 1}
    }}} $result]
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

# Loop gain N(s) / P(s) of the two-node model: gate node y1 = g1 + s C1,
# output node y2 = g2 + s C2 + Yt with the tail branch Yt = s Ct / (1 + s Rt
# Ct), bridged by Yb = s Cc / (1 + s Rc Cc) + s Cgd, with gp from the gate
# onto VOUT. Its determinant is y1 y2 + Yb (y1 + y2 + gp).
proc ::rimtune::model::system {values {resistance {}}} {
    dict with values {}
    if {$resistance ne ""} {
        set Rc $resistance
    }
    set Cc [expr {$Cc + $Ccw}]
    set Dc [list 1.0 [expr {$Rc * $Cc}]]
    set Dt [list 1.0 [expr {$Rt * $Ct}]]
    set y1 [list $g1 $C1]
    set y2Dt [padd [pmul [list $g2 $C2] $Dt] [list 0.0 $Ct]]
    set YbDc [padd [list 0.0 $Cc] [pmul [list 0.0 $Cgd] $Dc]]
    set sum [padd [padd [pmul $y1 $Dt] $y2Dt] [pscale $Dt $gp]]
    set denominator [padd [pmul [pmul $y1 $y2Dt] $Dc] [pmul $YbDc $sum]]
    set forward [padd [pscale $Dc $gp] [pscale $YbDc -1.0]]
    set numerator [pscale [pmul $forward $Dt] [expr {$beta * $G}]]
    return [dict create numerator [ptrim $numerator] denominator [ptrim $denominator] forward [ptrim $forward]]
}

proc ::rimtune::model::loop_gain {values frequency {resistance {}}} {
    return [gain_of [system $values $resistance] $frequency]
}

proc ::rimtune::model::gain_of {system frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    lassign [peval [dict get $system numerator] $w] nr ni
    lassign [peval [dict get $system denominator] $w] dr di
    set scale [expr {$dr * $dr + $di * $di}]
    return [list [expr {($nr * $dr + $ni * $di) / $scale}] [expr {($ni * $dr - $nr * $di) / $scale}]]
}

# Phase margin and crossover; fails when the gain never crosses 1
proc ::rimtune::model::margin {values {resistance {}}} {
    variable pi
    set system [system $values $resistance]
    set low 1.0
    set high 1e9
    lassign [gain_of $system $low] re im
    if {hypot($re, $im) <= 1} {
        error "model: loop gain below 1 at 1 Hz"
    }
    lassign [gain_of $system $high] re im
    if {hypot($re, $im) >= 1} {
        error "model: loop gain above 1 at 1 GHz"
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [gain_of $system $middle] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [gain_of $system $middle] re im
    set phase [expr {atan2($im, $re) * 180 / $pi}]
    if {$phase > 0} {
        set phase [expr {$phase - 360}]
    }
    return [list [expr {180 + $phase}] $middle]
}

# ------------------------------------------------------------------------------
# Poles and zero
# ------------------------------------------------------------------------------

# Named poles of the stages with Cc open, in Hz: the gain-stage pole with
# VOUT held, 1/(Rop Cop), and the output pole with the gate held, 1/(Rx
# Cout). The tail branch puts a pole and a zero near 1/(Rt Ct) at VOUT, so
# the output pole is read as the -3 dB frequency of VOUT's impedance, as the
# stage bench reads it, and not as the lowest root.
proc ::rimtune::model::named_poles {values} {
    variable pi
    dict with values {}
    set gain_stage [expr {$g1 / (2 * $pi * ($C1 + $Cgd + $Ccw))}]
    set Cout [expr {$C2 + $Cgd + $Ccw}]
    set admittance [padd [pmul [list $g2 $Cout] [list 1.0 [expr {$Rt * $Ct}]]] [list 0.0 $Ct]]
    set impedance [list [list 1.0 [expr {$Rt * $Ct}]] $admittance]
    set output [corner $impedance [expr {$g2 / (2 * $pi * ($Cout + $Ct))}]]
    return [dict create gain_stage $gain_stage output $output]
}

# -3 dB frequency of a ratio {numerator denominator} of polynomials against
# its value at 0 Hz, searched upward from a guess below it
proc ::rimtune::model::corner {ratio guess} {
    variable pi
    lassign $ratio numerator denominator
    set level [expr {abs([lindex $numerator 0] / [lindex $denominator 0]) / sqrt(2)}]
    set magnitude {{frequency} {
        upvar 1 numerator numerator denominator denominator pi pi
        lassign [::rimtune::model::peval $numerator [expr {2 * $pi * $frequency}]] nr ni
        lassign [::rimtune::model::peval $denominator [expr {2 * $pi * $frequency}]] dr di
        expr {hypot($nr, $ni) / hypot($dr, $di)}
    }}
    set low [expr {$guess / 10}]
    if {[apply $magnitude $low] <= $level} {
        error "model: the response is 3 dB down already at [format %.3g $low] Hz"
    }
    set high $low
    while {[apply $magnitude $high] > $level} {
        set high [expr {$high * 2}]
        if {$high > 1e12} {
            error "model: the response never falls 3 dB"
        }
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $magnitude $middle] > $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# ------------------------------------------------------------------------------
# Product form
# ------------------------------------------------------------------------------

# Singularities of the compensated loop by name, as the sections of a
# product form of its loop gain: the gain at 0 Hz, the poles p1, pt (the
# tail's, nearest the tail zero), p2 and p3 (one complex pair p2 where they
# are complex), the Rc zero z, the tail zero zt and the zero zg of Cgd. A
# pole section is {pole NAME w}, 1 / (1 + s/w); a pair {pair NAME w0 zeta};
# a zero {zero NAME u}, 1 + s u, so that u > 0 is a left half-plane zero.
proc ::rimtune::model::sections {values {resistance {}}} {
    set system [system $values $resistance]
    set numerator [dict get $system numerator]
    set denominator [dict get $system denominator]
    set result [list [list gain gain [expr {[lindex $numerator 0] / [lindex $denominator 0]}]]]

    dict with values {}
    set tail [expr {1 / ($Rt * $Ct)}]
    set poles [roots $denominator]
    if {[llength $poles] != 4} {
        error "model: the loop has [llength $poles] poles, not 4"
    }
    set first [lindex $poles 0]
    lappend result [list pole p1 [expr {hypot([lindex $first 0], [lindex $first 1])}]]
    set rest [lrange $poles 1 end]
    set nearest -1
    set distance 1e99
    set index 0
    foreach root $rest {
        if {[lindex $root 1] == 0} {
            set gap [expr {abs(log(abs([lindex $root 0]) / $tail))}]
            if {$gap < $distance} {
                set distance $gap
                set nearest $index
            }
        }
        incr index
    }
    if {$nearest < 0} {
        error "model: no real pole near the tail zero"
    }
    set root [lindex $rest $nearest]
    lappend result [list pole pt [expr {abs([lindex $root 0])}]]
    set rest [lreplace $rest $nearest $nearest]
    lassign $rest low high
    if {[lindex $low 1] != 0} {
        set w0 [expr {hypot([lindex $low 0], [lindex $low 1])}]
        lappend result [list pair p2 $w0 [expr {-[lindex $low 0] / $w0}]]
    } else {
        lappend result [list pole p2 [expr {abs([lindex $low 0])}]] [list pole p3 [expr {abs([lindex $high 0])}]]
    }

    # zeros of the forward term, the smaller one Rc's, and of the tail branch
    set zeros [roots [dict get $system forward]]
    lappend result [list zero z [expr {-1 / [lindex $zeros 0 0]}]]
    if {[llength $zeros] > 1} {
        lappend result [list zero zg [expr {-1 / [lindex $zeros 1 0]}]]
    }
    lappend result [list zero zt [expr {1 / $tail}]]
    return $result
}

# value of a product form at s = j w as {re im}
proc ::rimtune::model::product {sections w} {
    set re 1.0
    set im 0.0
    foreach section $sections {
        switch -- [lindex $section 0] {
            gain {
                set fr [lindex $section 2]
                set fi 0.0
                lassign [list [expr {$re * $fr}] [expr {$im * $fr}]] re im
                continue
            }
            pole {
                set dr 1.0
                set di [expr {$w / [lindex $section 2]}]
            }
            pair {
                lassign [lrange $section 2 3] w0 zeta
                set dr [expr {1 - ($w / $w0) ** 2}]
                set di [expr {2 * $zeta * $w / $w0}]
            }
            zero {
                set fr 1.0
                set fi [expr {$w * [lindex $section 2]}]
                lassign [list [expr {$re * $fr - $im * $fi}] [expr {$re * $fi + $im * $fr}]] re im
                continue
            }
            default {
                error "model: unknown section [lindex $section 0]"
            }
        }
        set scale [expr {$dr * $dr + $di * $di}]
        lassign [list [expr {($re * $dr + $im * $di) / $scale}] [expr {($im * $dr - $re * $di) / $scale}]] re im
    }
    return [list $re $im]
}

# frequency in Hz of a named section, signed for a zero (negative in the
# left half-plane)
proc ::rimtune::model::section_frequency {sections name} {
    variable pi
    foreach section $sections {
        if {[lindex $section 1] ne $name} continue
        switch -- [lindex $section 0] {
            pole - pair { return [expr {[lindex $section 2] / (2 * $pi)}] }
            zero        { return [expr {-1 / [lindex $section 2] / (2 * $pi)}] }
        }
    }
    error "model: no section $name"
}

# Model curve at the frequencies of a curve
proc ::rimtune::model::curve {values frequencies} {
    set system [system $values]
    set result {}
    foreach frequency $frequencies {
        lappend result [list $frequency {*}[gain_of $system $frequency]]
    }
    return $result
}
