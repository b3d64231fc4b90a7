# ==============================================================================
# pkgIndex.tcl  Package index of rimtune
# ==============================================================================

package ifneeded rimtune 0.1 [list apply {{dir} {
    foreach stage {ngspice spec spice gmid model size table predict crystal pierce vamodel datasheet family crossings cc_trend rimtune} {
        source [file join $dir $stage.tcl]
    }
    package provide rimtune 0.1
}} $dir]
