# ==============================================================================
# ldo_model_compare.tcl  Verilog-A model against the extracted netlist
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require rimtune
if {[namespace which ::rimtune::vamodel::run] eq ""} {
    source [file join $root rimtune vamodel.tcl]
}
cd $root

set usage "usage: tclsh benches/ldo_model_compare.tcl ?-corner NAME? ?-vins {1.8 3.3}? ?-parameters FILE? ?-netlist FILE? ?-osdi FILE? ?-folder DIR? ?-jobs N?"
array set option {-corner tt -vins {1.8 3.3} -parameters "" -netlist "" -osdi build/vamodel/ldo_va.osdi
                  -folder build/vamodel/compare -jobs 2}
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {name value} $argv {
    if {![info exists option($name)]} {
        puts stderr "ldo_model_compare: unknown option '$name'\n$usage"
        exit 2
    }
    set option($name) $value
}
set corner $option(-corner)
if {$option(-netlist) eq ""} {
    set option(-netlist) [file join build prediction extracted $corner cells.spice]
}
set folder [file join $option(-folder) $corner]

# ------------------------------------------------------------------------------
# Figures and targets
# ------------------------------------------------------------------------------

# kind and limit of each figure: a difference model minus netlist, a ratio
# within a fraction of 1, or a factor either way
set targets {
    vout       {difference 2e-3 "within 2 mV"}
    iq         {ratio      0.10 "within 10 %"}
    undershoot {ratio      0.20 "within 20 %"}
    settle     {ratio      0.20 "within 20 %"}
    pm         {difference 10   "within 10 deg"}
    ugf        {factor     1.5  "within 1.5x"}
}

# figure, bench, load, printed vector, unit and scale of the table
set figures {
    vout        dc      1u   vout_v         V   1
    vout        dc      200u vout_v         V   1
    iq          dc      1u   iq_ua          uA  1
    iq          dc      200u iq_ua          uA  1
    ugf         loop    1u   ugf_hz         kHz 1e-3
    pm          loop    1u   pm_deg         deg 1
    ugf         loop    200u ugf_hz         kHz 1e-3
    pm          loop    200u pm_deg         deg 1
    undershoot  step    1u   undershoot_mv  mV  1
    settle      step    1u   settle_rise_us us  1
    overshoot   step    1u   overshoot_mv   mV  1
    settle_fall step    1u   settle_fall_us us  1
    dropout     dropout 200u dropout_mv     mV  1
}

# The last three have no target: the fall back to the light load, where the
# cell's start-up clamp acts and the model has none, and the dropout at
# 200 uA, the VIN - VOUT at which VOUT has fallen 1 % (12 mV) below its level
# at VIN 1.8 V.
set untargeted {overshoot settle_fall dropout}

# Dropout bench: VIN ramped down from the guarded point at 1.8 V to 1.3 V in
# 1 ms, after the guard's 20 us rest, with EN tied to VIN. A dc sweep of VIN
# on the cell lands on false points of res_xhigh_po at some steps, as in the
# line bench, whose ramp of 0.03 V/us holds VOUT some 30 mV off, so this one
# is 60 times slower. Only the heavy load is ramped, because at light load
# the cell's OTA loses its headroom below VIN 1.6 V and VOUT rises before it
# falls.
set dropout_bench {
    "LDO dropout"
    ".param vdd=1.8 vref=0.6 vout=1.2 iload=200u"
    ""
    "Vin   vin  0    pwl(0 {vdd} 30u {vdd} 1030u 1.3)"
    "Ven   en   vin  0"
    "Vref  vref 0    {vref}"
    "Vsns  vout vsns 0"
    "Vload vout vl   0"
    "Iload vl   0    {iload}"
    "Xdut  vin vout vsns vref en 0 ldo"
    ""
    ".include $ROOT/benches/ldo_nodes.inc"
    ".include $ROOT/benches/ldo_guard.inc"
    ""
    ".control"
    "option reltol=1e-4 trtol=1"
    "tran 100n 1030u 0 1u"
    "meas tran regulated avg v(vout) from=25u to=30u"
    "let fallen = regulated - 0.012"
    "meas tran vin_drop find v(vin) when v(vout)=$&fallen fall=1"
    "let dropout = (vin_drop - fallen) * 1e3"
    "echo \"dropout_mv = $&dropout\""
    ".endc"
    ".end"
}

proc inside {figure model reference} {
    global targets
    if {![dict exists $targets $figure]} {
        return [list - [expr {$model - $reference}]]
    }
    lassign [dict get $targets $figure] kind limit
    switch -- $kind {
        difference {
            set measure [expr {$model - $reference}]
            return [list [expr {abs($measure) <= $limit}] $measure]
        }
        ratio {
            set measure [expr {double($model) / $reference}]
            return [list [expr {abs($measure - 1) <= $limit}] $measure]
        }
        factor {
            set measure [expr {double($model) / $reference}]
            return [list [expr {$measure > 0 && max($measure, 1 / $measure) <= $limit}] $measure]
        }
    }
}

proc measure_text {figure measure unit} {
    global targets
    if {[dict exists $targets $figure] && [lindex [dict get $targets $figure] 0] in {ratio factor}} {
        return [format "%.3fx" $measure]
    }
    if {$unit eq "V"} {
        return [format "%+.2f mV" [expr {$measure * 1e3}]]
    }
    return [format "%+.2f %s" $measure $unit]
}

# name = value lines of an ngspice output
proc printed {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Model and decks
# ------------------------------------------------------------------------------

file delete -force $folder
file mkdir $folder
::rimtune::ngspice::spiceinit $folder
::rimtune::vamodel::write_text [file join $folder ldo_dropout.sp] [join $dropout_bench \n]\n
if {[catch {
    lassign [::rimtune::vamodel::corner_of $corner] process temperature
    set osdi [::rimtune::vamodel::compile [file join $root veriloga ldo.va] $option(-osdi)]
    if {$option(-parameters) eq ""} {
        set option(-parameters) [::rimtune::vamodel::run -out [file join $folder ldo_va.spice] -corners [list $corner] \
            -folder [file join $folder sweeps] -jobs $option(-jobs)]
    }
    set wrapper [::rimtune::vamodel::wrapper [file join $folder model.spice] $option(-parameters) $corner]
    if {![file readable $option(-netlist)]} {
        error "the extracted netlist $option(-netlist) is missing"
    }
} message]} {
    puts "ldo_model_compare: $message"
    exit 1
}

set runs {}
set decks {}
foreach vin $option(-vins) {
    foreach {bench load} {dc 1u dc 200u loop 1u loop 200u step 1u} {
        dict set runs $bench/$load/$vin [list [file join $root benches ldo_$bench.sp] [list vdd $vin iload $load]]
    }
}
dict set runs dropout/200u/1.8 [list [file join $folder ldo_dropout.sp] {}]
dict for {name run} $runs {
    lassign $run bench parameters
    foreach view {model netlist} {
        set path [file join $folder ${view}_[string map {/ _} $name].sp]
        if {$view eq "model"} {
            set header [::rimtune::vamodel::model_header $osdi $wrapper]
        } else {
            set header [::rimtune::vamodel::cell_header $corner $option(-netlist)]
        }
        ::rimtune::vamodel::bench_deck $bench $path $header $parameters [expr {$view eq "model"}]
        dict set decks $view/$name $path
    }
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The step decks run one at a time, with nothing else running, so that their
# wall times compare.
set results {}
set seconds {}
foreach name [dict keys $decks */step/*] {
    set deck [dict get $decks $name]
    set previous [pwd]
    cd [file dirname $deck]
    set start [clock microseconds]
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    dict set seconds $name [expr {([clock microseconds] - $start) * 1e-6}]
    cd $previous
    ::rimtune::vamodel::write_text [file rootname $deck].log $output
    dict set results $name [list [expr {$status ? "exit" : 0}] $output]
}
set others [dict filter $decks script {name path} {expr {![string match */step/* $name]}}]
set results [dict merge $results [::rimtune::ngspice::run_all $others $option(-jobs)]]

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set rows {}
set failures {}
foreach {figure bench load vector unit scale} $figures {
    foreach vin $option(-vins) {
        if {![dict exists $runs $bench/$load/$vin]} continue
        set values {}
        foreach view {model netlist} {
            set name $view/$bench/$load/$vin
            lassign [dict get $results $name] status output
            set found [printed $output]
            set value [expr {[dict exists $found $vector] ? [dict get $found $vector] : ""}]
            if {$status ne "0" || [regexp -line {^(Error|error)} $output] || ![::rimtune::ngspice::number $value]} {
                lappend failures "$figure at $load, VIN $vin V on the $view: no $vector, see [file rootname [dict get $decks $name]].log"
                break
            }
            lappend values $value
        }
        if {[llength $values] != 2} {
            lappend rows [list $figure $vin $load failed failed - 0]
            continue
        }
        lassign $values model reference
        lassign [inside $figure $model $reference] ok measure
        lappend rows [list $figure $vin $load $model $reference $measure $ok]
    }
}

set format "%-11s  %-4s  %-5s  %13s  %13s  %-11s  %-13s  %s"
set lines [list "Verilog-A model against the extracted netlist at $corner ($process, $temperature C)" \
    "  model    veriloga/ldo.va, set [::rimtune::vamodel::set_name $corner] of $option(-parameters)" \
    "  netlist  $option(-netlist)" "" [format $format figure VIN load model netlist measure target result]]
set met 0
set judged 0
set result_lines {}
foreach row $rows {
    lassign $row figure vin load model reference measure ok
    foreach {name bench row_load vector unit scale} $figures {
        if {$name eq $figure && $row_load eq $load} break
    }
    set target [expr {[dict exists $targets $figure] ? [lindex [dict get $targets $figure] 2] : "none"}]
    if {$figure ni $untargeted} {
        incr judged
    }
    if {$model eq "failed"} {
        lappend lines [format $format $figure $vin $load failed failed - $target failed]
        lappend result_lines "$figure $vin $load failed failed - 0"
        continue
    }
    set digits [expr {$unit eq "V" ? "%.5f" : "%.3f"}]
    set verdict [expr {$ok eq "-" ? "-" : ($ok ? "inside" : "MISS")}]
    lappend lines [format $format $figure $vin $load \
        "[format $digits [expr {$model * $scale}]] $unit" "[format $digits [expr {$reference * $scale}]] $unit" \
        [measure_text $figure $measure $unit] $target $verdict]
    lappend result_lines "$figure $vin $load $model $reference $measure $ok"
    if {$ok eq "1"} {
        incr met
    }
}
lappend lines "" "Load-step bench, wall time of the ngspice process"
foreach vin $option(-vins) {
    set model_time [dict get $seconds model/step/1u/$vin]
    set netlist_time [dict get $seconds netlist/step/1u/$vin]
    lappend lines [format "  VIN %s V: model %.3f s, extracted netlist %.2f s, %.0f times faster" $vin $model_time \
        $netlist_time [expr {$netlist_time / max($model_time, 1e-3)}]]
    lappend result_lines "time $vin $model_time $netlist_time - - -"
}
foreach failure $failures {
    lappend lines "FAILED $failure"
}
lappend lines "" "$met of $judged figures inside their targets"
puts [join $lines \n]
::rimtune::vamodel::write_text [file join $folder results.txt] [join $result_lines \n]\n
::rimtune::vamodel::write_text [file join $folder report.txt] [join $lines \n]\n
exit [expr {$met == $judged && [llength $failures] == 0 ? 0 : 1}]
