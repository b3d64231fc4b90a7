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
    variable seconds
    if {![file isfile $path] || ![file readable $path]} {
        error "spec file $path is missing or unreadable"
    }
    if {[catch {
        set handle [open $path]
        set text [::read $handle]
        close $handle
    } message]} {
        error "spec file $path cannot be read: [first_line $message]"
    }

    # The file runs in a safe child, so it can build the dict but cannot
    # open files, run programs or touch the tool.
    set child [interp create -safe]
    interp limit $child time -seconds [expr {[clock seconds] + $seconds}]
    set status [catch {interp eval $child $text} result]
    interp delete $child
    if {$status} {
        error "spec file $path fails: [first_line $result]"
    }

    if {[catch {check $result} message]} {
        error "spec file $path: $message"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc ::rimtune::spec::check {spec} {
    variable keys
    variable limits
    variable wording

    # shape
    if {[catch {dict size $spec} size]} {
        error "specification is no dict: [first_line [string range $spec 0 60]]"
    }
    if {2 * $size != [llength $spec]} {
        set seen {}
        foreach {key value} $spec {
            if {$key in $seen} {
                error "key $key is given twice, last as $key = $value"
            }
            lappend seen $key
        }
    }

    # keys
    set missing {}
    foreach key $keys {
        if {![dict exists $spec $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] == 1} {
        error "key [lindex $missing 0] is missing"
    } elseif {[llength $missing] > 1} {
        error "keys [join $missing {, }] are missing"
    }
    dict for {key value} $spec {
        if {$key ni $keys} {
            error "unknown key $key = $value"
        }
    }

    # numbers
    dict for {key value} $spec {
        if {![::rimtune::ngspice::number $value]} {
            error "$key = $value is no plain number"
        }
    }

    # physical ranges
    foreach {key relation bound} $limits {
        set value [dict get $spec $key]
        if {[dict exists $spec $bound]} {
            set limit [dict get $spec $bound]
            set named "$bound = $limit"
        } else {
            set limit $bound
            set named $bound
        }
        if {![::tcl::mathop::$relation $value $limit]} {
            error "$key = $value must be [dict get $wording $relation] $named"
        }
    }

    # The template draws the divider as two equal halves.
    variable ratio_tolerance
    set ratio [expr {double([dict get $spec vref]) / [dict get $spec vout]}]
    if {abs($ratio - 0.5) > $ratio_tolerance} {
        error [format "vref = %s and vout = %s ask for a divider ratio of %.4f, but the template draws two equal halves, 0.5" \
            [dict get $spec vref] [dict get $spec vout] $ratio]
    }
    return $spec
}

proc ::rimtune::spec::first_line {text} {
    lindex [split [string trim $text] \n] 0
}
