# ==============================================================================
# ldo_cc_trend.tcl  Loop and settling of the LDO against Cc
# ==============================================================================

# Run by signoff as a command bench on the schematic, once a corner. The
# options name the Cc values in pF, the VIN values and the loads. Each Cc
# gets a copy of the cell with Rc of 0.5 kOhm and Cc of that many 1 pF MiM
# units; each copy gets the loop deck at every VIN and load, a VIN step at
# every load and a load step at every VIN. Results go to cc_trend.txt in the
# run folder, and each deck writes its waveform or loop curve beside it.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root rimtune ngspice.tcl]
source [file join $root rimtune cc_trend.tcl]

# options
array set option [list -ccs $::rimtune::cc_trend::ccs -vins $::rimtune::cc_trend::vins -loads $::rimtune::cc_trend::loads]
if {[llength $argv] % 2 != 0} {
    puts stderr "ldo_cc_trend.tcl: options come in pairs, not '$argv'"
    exit 1
}
foreach {name value} $argv {
    if {![info exists option($name)]} {
        puts stderr "ldo_cc_trend.tcl: unknown option $name"
        exit 1
    }
    set option($name) [split $value ,]
}
foreach cc $option(-ccs) {
    if {![string is integer -strict $cc] || $cc < 1} {
        puts stderr "ldo_cc_trend.tcl: Cc is a count of 1 pF units, not '$cc'"
        exit 1
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "ldo_cc_trend.tcl: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

set edge    $::rimtune::cc_trend::edge
set lengths $::rimtune::cc_trend::lengths

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# header without its supply parameter, which each deck sets itself
::rimtune::ngspice::header_without_vdd $env(SIGNOFF_HEADER) [file join $folder header_novdd.spice]

set netlist [read_text $env(SIGNOFF_NETLIST)]
foreach cc $option(-ccs) {
    if {[catch {::rimtune::cc_trend::copy_cell $netlist $cc} text]} {
        puts stderr "ldo_cc_trend.tcl: $text"
        exit 1
    }
    write_text [file join $folder cell_${cc}p.spice] \
        "* Written by benches/ldo_cc_trend.tcl: the cell with Rc of 0.5 kOhm and $cc Cc units of 1 pF\n$text\n"
}

# schematic devices whose operating point the model reads
set devices {}
foreach line [split $netlist \n] {
    set words [regexp -all -inline {\S+} $line]
    set name [string toupper [lindex $words 0]]
    if {$name in {XMA XMB XML2 XMP XMX1}} {
        dict set devices $name [string tolower [lindex $words 5]]
    }
}
if {[dict size $devices] != 5} {
    puts stderr "ldo_cc_trend.tcl: the schematic lacks XMA, XMB, XML2, XMP or XMX1"
    exit 1
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The defaults of vref and vout stand above the header, so that a corner's
# own values in the header take their place.
proc common {title folder cell vin load} {
    return [list $title \
        ".param vref=0.6 vout=1.2" \
        ".include [file join $folder header_novdd.spice]" \
        ".param vdd=$vin iload=$load" \
        ".include $cell" \
        "" \
        "Ven   en   vin 0" \
        "Vref  vref 0  {vref}" \
        "Xdut  vin vout vsns vref en 0 ldo"]
}

# loop with its Tian probe, and the model's operating point and passives
proc loop_deck {folder cell vin load} {
    global root devices
    set rc_device $::rimtune::cc_trend::rc_device
    set lines [common "LDO Cc trend loop" $folder $cell $vin $load]
    lappend lines \
        "Vin    vin  0    {vdd}" \
        "Iload  vout 0    {iload}" \
        "Vprobe vsns vout dc 0 ac 1" \
        "Iprobe 0    vout dc 0 ac 0" \
        "* Rc copy at 0.1 V" \
        "Vrc  prc 0 0.1" \
        "XRCR prc 0 0 $rc_device" \
        ".include [file join $root benches ldo_nodes.inc]" \
        ".include [file join $root benches ldo_guard.inc]" \
        "" ".control" \
        "print v(vout) v(xdut.fb) v(vsns) vprobe#branch" \
        "print vrc#branch" \
        "print @c.xdut.xcc1.c1\[capacitance\] @c.xdut.xco1.c1\[capacitance\]" \
        "ac dec 20 1 1g" \
        "let tv = -v(vout) / v(vsns)" \
        "set voltage_plot = \$curplot" \
        "alter vprobe acmag=0" \
        "alter iprobe acmag=1" \
        "ac dec 20 1 1g" \
        "let tv = {\$voltage_plot}.tv" \
        "let ti = (1 + vprobe#branch) / (-vprobe#branch)" \
        "let loop = (tv * ti - 1) / (tv + ti + 2)" \
        "wrdata loop.txt loop"
    dict for {device model} $devices {
        foreach parameter {gm gds cgg cgs cgd id gmbs capbd cgso cgdo} {
            lappend lines "print @m.xdut.[string tolower $device].m$model\[$parameter\]"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Step from the guarded point, VOUT written as time and value. A VIN step
# rises from 1.8 V to 3.3 V at 1.5 V/us with EN tied to VIN, as in the VIN
# step bench; a load step goes from 1 uA to 200 uA in 0.1 us.
proc step_deck {folder cell kind vin load length} {
    global root edge
    set lines [common "LDO Cc trend $kind" $folder $cell $vin $load]
    set stop [expr {$edge + $length}]
    if {$kind eq "vinstep"} {
        lappend lines \
            "Vin   vin  0  pwl(0 {vdd} $edge {vdd} [expr {$edge + 1e-6}] 3.3)" \
            "Iload vout 0  {iload}"
    } else {
        lappend lines \
            "Vin   vin  0  {vdd}" \
            "Iload vout 0  pwl(0 1u $edge 1u [expr {$edge + 0.1e-6}] 200u)"
    }
    lappend lines \
        "Vsns  vout vsns 0" \
        ".include [file join $root benches ldo_nodes.inc]" \
        ".include [file join $root benches ldo_guard.inc]" \
        "" ".control" \
        "option reltol=1e-4 trtol=1" \
        "tran 5n $stop 0 1u" \
        "set wr_singlescale" \
        "wrdata vout.txt v(vout)" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set decks {}
foreach cc $option(-ccs) {
    set cell [file join $folder cell_${cc}p.spice]
    if {![dict exists $lengths $cc]} {
        puts stderr "ldo_cc_trend.tcl: no run length for $cc pF"
        exit 1
    }
    set length [dict get $lengths $cc]
    set runs {}
    foreach vin $option(-vins) {
        foreach load $option(-loads) {
            lappend runs loop_${load}_$vin [list loop_deck $folder $cell $vin $load]
        }
        lappend runs loadstep_$vin [list step_deck $folder $cell loadstep $vin 1u $length]
    }
    foreach load $option(-loads) {
        lappend runs vinstep_$load [list step_deck $folder $cell vinstep 1.8 $load $length]
    }
    foreach {run command} $runs {
        set directory [file join $folder ${cc}p $run]
        file mkdir $directory
        ::rimtune::ngspice::spiceinit $directory [list "set numdgt=10"]
        write_text [file join $directory deck.sp] [{*}$command]
        dict set decks ${cc}p/$run [file join $directory deck.sp]
    }
}
set results [::rimtune::ngspice::run_all $decks 1]

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

lassign [::rimtune::ngspice::report $decks $results $folder] report failures
write_text [file join $folder cc_trend.txt] "# $corner [join $option(-ccs)] pF\n[join $report \n]\n"
puts "cc_trend_runs = [dict size $decks]"
puts "cc_trend_failures = $failures"
exit [expr {$failures > 0}]
