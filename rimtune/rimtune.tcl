# ==============================================================================
# rimtune.tcl  The rimtune command and its subcommands
# ==============================================================================

package require cmdline

namespace eval ::rimtune {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::rimtune::main {arguments} {
    set usage "usage: rimtune gmid ?-out DIR? ?-jobs N? | rimtune size ?SPEC? ?-out CELL? ?-gmid DIR? ?-jobs N? | rimtune table ?VALUES? -commit ID ?-out FILE? | rimtune prediction -commit ID | rimtune check-prediction"
    append usage " | rimtune family ?-members SPECS? ?-jobs N? -commit ID ?-out FILE?"
    append usage " | rimtune crossings ?-folder DIR? -commit ID ?-out FILE?"
    append usage " | rimtune cc-trend ?-reduced? ?-jobs N? -commit ID ?-out FILE?"
    append usage " | rimtune vamodel ?-out FILE? ?-osdi FILE? ?-jobs N? | rimtune datasheet -commit ID ?-ldo RUN? ?-pierce RUN?"
    append usage " | rimtune pierce ?CRYSTAL? ?-out CELL? ?-gmid DIR? ?-jobs N? | rimtune pierce-table -commit ID ?-out FILE?"
    set command [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    switch -- $command {
        gmid {
            set options {{out.arg build/gmid "table folder"} {jobs.arg 2 "ngspice processes at once"}}
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune gmid: unexpected argument '[lindex $arguments 0]'"
            }
            ::rimtune::gmid::build -out $option(out) -jobs $option(jobs)
        }
        size {
            set options {{out.arg build/cells/ldo.spice "sized netlist"} {gmid.arg build/gmid "table folder"}
                         {work.arg build/size "trial cells and runs"} {jobs.arg 2 "ngspice processes at once"}}
            set spec specs/sensor_node.tcl
            if {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] ne "-"} {
                set spec [lindex $arguments 0]
                set arguments [lrange $arguments 1 end]
            }
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune size: unexpected argument '[lindex $arguments 0]'"
            }
            ::rimtune::size::run $spec [file join $::rimtune::root templates ldo.spice] $option(out) \
                -gmid $option(gmid) -work $option(work) -jobs $option(jobs)
        }
        table {
            set options {{out.arg doc/regulation_table.rst "table file"} {commit.arg "" "commit of the run"}}
            set values build/signoff/ldo/spec/values.csv
            if {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] ne "-"} {
                set values [lindex $arguments 0]
                set arguments [lrange $arguments 1 end]
            }
            array set option [::cmdline::getoptions arguments $options $usage]
            if {$option(commit) eq ""} {
                error "rimtune table: -commit names the commit of the run"
            }
            ::rimtune::table::write $values $option(out) $option(commit)
        }
        prediction - check-prediction {
            set options {{folder.arg build/prediction "runs of the predict bench"} {jobs.arg 2 "corners at once"}
                         {out.arg doc/prediction.rst "report"} {plot.arg doc/prediction_bode.png "Bode plot"}
                         {commit.arg "" "commit of the runs"}}
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune $command: unexpected argument '[lindex $arguments 0]'"
            }
            if {$command eq "prediction" && $option(commit) eq ""} {
                error "rimtune prediction: -commit names the commit of the runs"
            }
            set mode [expr {$command eq "prediction" ? "report" : "check"}]
            set status [::rimtune::predict::run $mode -folder $option(folder) -jobs $option(jobs) \
                -out $option(out) -plot $option(plot) -commit $option(commit)]
            if {$status} {
                exit $status
            }
        }
        family {
            set options {{members.arg "" "specification files, by default the whole family"}
                         {jobs.arg 2 "processes at once"} {commit.arg "" "commit of the run"}
                         {out.arg doc/family.rst "report"}}
            set command "bin/rimtune family [join $arguments]"
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune family: unexpected argument '[lindex $arguments 0]'"
            }
            if {$option(commit) eq ""} {
                error "rimtune family: -commit names the commit of the run"
            }
            set status [::rimtune::family::run -members $option(members) -jobs $option(jobs) \
                -commit $option(commit) -out $option(out) -command $command -root $::rimtune::root]
            if {$status} {
                exit $status
            }
        }
        crossings {
            set options {{folder.arg build/crossings "outputs of signoff sim"} {commit.arg "" "commit of the runs"}
                         {out.arg doc/crossings.rst "report"} {pending.arg signoff/pending "pending list"}}
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune crossings: unexpected argument '[lindex $arguments 0]'"
            }
            set status [::rimtune::crossings::run -folder $option(folder) -commit $option(commit) \
                -out $option(out) -pending $option(pending)]
            if {$status} {
                exit $status
            }
        }
        pierce {
            set options {{out.arg build/cells/pierce.spice "sized netlist"} {gmid.arg build/gmid "table folder"}
                         {work.arg build/pierce/size "trial cells and runs"} {jobs.arg 2 "ngspice processes at once"}}
            set crystal specs/crystal_7pf.tcl
            if {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] ne "-"} {
                set crystal [lindex $arguments 0]
                set arguments [lrange $arguments 1 end]
            }
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune pierce: unexpected argument '[lindex $arguments 0]'"
            }
            ::rimtune::pierce::run $crystal [file join $::rimtune::root templates pierce.spice] $option(out) \
                -gmid $option(gmid) -work $option(work) -jobs $option(jobs)
        }
        vamodel {
            set options {{out.arg build/vamodel/ldo_va.spice "parameter sets"} {osdi.arg build/vamodel/ldo_va.osdi "compiled model"}
                         {jobs.arg 2 "ngspice processes at once"}}
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune vamodel: unexpected argument '[lindex $arguments 0]'"
            }
            ::rimtune::vamodel::compile [file join $::rimtune::root veriloga ldo.va] $option(osdi)
            ::rimtune::vamodel::run -out $option(out) -jobs $option(jobs)
            puts "vamodel: wrote $option(out) and $option(osdi)"
        }
        datasheet {
            set options {{commit.arg "" "commit of the runs"} {ldo.arg build/signoff/ldo "sign-off run of the LDO"}
                         {pierce.arg build/signoff/pierce "sign-off run of the Pierce amplifier"}
                         {gds.arg build/ldo/ldo.gds "layout of the run"} {jobs.arg 2 "ngspice processes at once"}}
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune datasheet: unexpected argument '[lindex $arguments 0]'"
            }
            ::rimtune::datasheet::run -commit $option(commit) -ldo $option(ldo) -pierce $option(pierce) \
                -gds $option(gds) -jobs $option(jobs)
        }
        pierce-table {
            set options {{folder.arg build/signoff/pierce/spec/osc "runs of the osc bench"} {commit.arg "" "commit of the run"}
                         {out.arg doc/pierce_corners.rst "table"} {crystal.arg specs/crystal_7pf.tcl "crystal"}}
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune pierce-table: unexpected argument '[lindex $arguments 0]'"
            }
            if {$option(commit) eq ""} {
                error "rimtune pierce-table: -commit names the commit of the run"
            }
            set crystal [::rimtune::crystal::read $option(crystal)]
            set text [::rimtune::pierce::corner_table $option(folder) $option(commit) \
                [list [dict get $crystal vdd_min] [dict get $crystal vdd_max]]]
            set handle [open $option(out) w]
            puts $handle $text
            close $handle
            puts "pierce-table: wrote $option(out)"
        }
        cc-trend {
            set options {{folder.arg build/cc_trend "runs of the study"} {jobs.arg 2 "corners at once"}
                         {reduced "the check's reduced set, without the report"} {commit.arg "" "commit of the runs"}
                         {out.arg doc/cc_trend.rst "report"} {plot.arg doc/cc_trend.png "plot"}
                         {pending.arg signoff/pending "pending list"}}
            array set option [::cmdline::getoptions arguments $options $usage]
            if {[llength $arguments] > 0} {
                error "rimtune cc-trend: unexpected argument '[lindex $arguments 0]'"
            }
            set status [::rimtune::cc_trend::run -folder $option(folder) -jobs $option(jobs) \
                -reduced $option(reduced) -commit $option(commit) -out $option(out) -plot $option(plot) \
                -pending $option(pending)]
            if {$status} {
                exit $status
            }
        }
        default {
            error $usage
        }
    }
}
