# ==============================================================================
# spec.tcl  Reader and checks of the specification dict
# ==============================================================================

package require Tcl 8.6
package provide rimtune::spec 0.1
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval ::rimtune::spec {
    variable keys {
        vin_min vin_max vout vref iload_min iload_max
        cload_min cload_max iq_max pm_min undershoot_max
    }

    # Each row holds a key, a relation and a bound, which is a number or the
    # name of another key. Rows are checked in order, so a negative value is
    # reported before any relation between two keys.
    variable limits {
        iload_min       >=  0
        iload_max       >=  0
        cload_min       >=  0
        cload_max       >=  0
        iq_max          >   0
        vin_min         >   0
        vin_max         >=  vin_min
        vout            <   vin_min
        vref            >   0
        vref            <   vout
        iload_min       <=  iload_max
        cload_min       <=  cload_max
        pm_min          >   0
        pm_min          <   90
        undershoot_max  >   0
    }

    variable wording {
        >=  {at least}
        >   {above}
        <=  {at most}
        <   {below}
    }

    # largest difference of vref / vout from the divider's 0.5
    variable ratio_tolerance 0.5e-3

    # A spec file that loops is stopped after this many seconds.
    variable seconds 5
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

proc ::rimtune::spec::read {path} {
    set spec [evaluate $path spec]
    if {[catch {check $spec} message]} {
        error "spec file $path: $message"
    }
    return $spec
}

# Value of a dict file of the tool, what naming the file in messages. The
# file runs in a safe child, so it can build the dict but cannot open files,
# run programs or touch the tool.
proc ::rimtune::spec::evaluate {path what} {
    variable seconds
    if {![file isfile $path] || ![file readable $path]} {
        error "$what file $path is missing or unreadable"
    }
    if {[catch {
        set handle [open $path]
        set text [::read $handle]
        close $handle
    } message]} {
        error "$what file $path cannot be read: [first_line $message]"
    }
    set child [interp create -safe]
    interp limit $child time -seconds [expr {[clock seconds] + $seconds}]
    set status [catch {interp eval $child $text} result]
    interp delete $child
    if {$status} {
        error "$what file $path fails: [first_line $result]"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc ::rimtune::spec::check {spec} {
    variable keys
    variable limits
    set spec [check_dict $spec $keys {} specification]
    check_limits $spec $limits

    # The template draws the divider as two equal halves.
    variable ratio_tolerance
    set ratio [expr {double([dict get $spec vref]) / [dict get $spec vout]}]
    if {abs($ratio - 0.5) > $ratio_tolerance} {
        error [format "vref = %s and vout = %s ask for a divider ratio of %.4f, but the template draws two equal halves, 0.5" \
            [dict get $spec vref] [dict get $spec vout] $ratio]
    }
    return $spec
}

# Shape, keys and numbers of a dict: every key of keys present, a key of
# the defaults dict optional and filled in when absent, every value a plain
# number. Returns the dict with its defaults.
proc ::rimtune::spec::check_dict {value keys defaults what} {
    if {[catch {dict size $value} size]} {
        error "$what is no dict: [first_line [string range $value 0 60]]"
    }
    if {2 * $size != [llength $value]} {
        set seen {}
        foreach {key item} $value {
            if {$key in $seen} {
                error "key $key is given twice, last as $key = $item"
            }
            lappend seen $key
        }
    }

    set missing {}
    foreach key $keys {
        if {![dict exists $value $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] == 1} {
        error "key [lindex $missing 0] is missing"
    } elseif {[llength $missing] > 1} {
        error "keys [join $missing {, }] are missing"
    }
    dict for {key item} $value {
        if {$key ni $keys && ![dict exists $defaults $key]} {
            error "unknown key $key = $item"
        }
    }
    dict for {key item} $defaults {
        if {![dict exists $value $key]} {
            dict set value $key $item
        }
    }

    dict for {key item} $value {
        if {![::rimtune::ngspice::number $item]} {
            error "$key = $item is no plain number"
        }
    }
    return $value
}

# Physical ranges. Each row of limits holds a key, a relation and a bound,
# which is a number or the name of another key; rows are checked in order.
proc ::rimtune::spec::check_limits {value limits} {
    variable wording
    foreach {key relation bound} $limits {
        set item [dict get $value $key]
        if {[dict exists $value $bound]} {
            set limit [dict get $value $bound]
            set named "$bound = $limit"
        } else {
            set limit $bound
            set named $bound
        }
        if {![::tcl::mathop::$relation $item $limit]} {
            error "$key = $item must be [dict get $wording $relation] $named"
        }
    }
}

proc ::rimtune::spec::first_line {text} {
    lindex [split [string trim $text] \n] 0
}
