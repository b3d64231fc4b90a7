# ==============================================================================
# crystal.tcl  Reader and checks of the crystal dict
# ==============================================================================

package require Tcl 8.6
package provide rimtune::crystal 0.1
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval ::rimtune::crystal {
    variable keys {f rm cm lm c0 cl}

    # optional keys and their defaults
    variable defaults {
        vdd_min      1.164
        vdd_max      1.236
        gain_margin  5
        supply_max   500e-9
        startup_max  1.0
    }

    # Each row holds a key, a relation and a bound, which is a number or the
    # name of another key. Rows are checked in order, so a value at or below
    # zero is reported before any relation between two keys.
    variable limits {
        f            >  0
        rm           >  0
        cm           >  0
        lm           >  0
        c0           >  0
        cl           >  0
        vdd_min      >  0
        vdd_max      >  0
        vdd_min      <  vdd_max
        gain_margin  >  1
        supply_max   >  0
        startup_max  >  0
    }

    # largest error of the loaded resonance against f
    variable ppm_tolerance 5
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

proc ::rimtune::crystal::read {path} {
    set crystal [::rimtune::spec::evaluate $path crystal]
    if {[catch {check $crystal} message]} {
        error "crystal file $path: $message"
    }
    return $message
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc ::rimtune::crystal::check {crystal} {
    variable keys
    variable defaults
    variable limits
    variable ppm_tolerance

    set crystal [::rimtune::spec::check_dict $crystal $keys $defaults crystal]
    ::rimtune::spec::check_limits $crystal $limits

    # A watch crystal is rated at its load, so lm and cm must put the loaded
    # resonance, not the series resonance, at f.
    lassign [lmap key {f lm cm c0 cl} {dict get $crystal $key}] f lm cm c0 cl
    set loaded [loaded_frequency $lm $cm $c0 $cl]
    set offset [expr {($loaded / $f - 1) * 1e6}]
    if {abs($offset) > $ppm_tolerance} {
        error [format "lm = %s and cm = %s put the resonance loaded by cl = %s at %.4f Hz, %+.2f ppm from f = %s, beyond the %s ppm tolerance. Note that an lm taken from the series resonance at f puts the correctly loaded crystal about 211 ppm high." \
            $lm $cm $cl $loaded $offset $f $ppm_tolerance]
    }
    return $crystal
}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc ::rimtune::crystal::loaded_frequency {lm cm c0 cl} {
    set pi [expr {acos(-1)}]
    set series [expr {1.0 / (2 * $pi * sqrt(double($lm) * $cm))}]
    expr {$series * (1 + $cm / (2.0 * ($c0 + $cl)))}
}

proc ::rimtune::crystal::lm_for {f cm c0 cl} {
    set pi [expr {acos(-1)}]
    set series [expr {double($f) / (1 + $cm / (2.0 * ($c0 + $cl)))}]
    expr {1.0 / ((2 * $pi * $series) ** 2 * $cm)}
}

# transconductance at which the amplifier just cancels rm
proc ::rimtune::crystal::gm_crit {crystal} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * [dict get $crystal f]}]
    set c [expr {double([dict get $crystal c0]) + [dict get $crystal cl]}]
    expr {4.0 * [dict get $crystal rm] * $omega ** 2 * $c ** 2}
}
