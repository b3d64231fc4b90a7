# ==============================================================================
# ldo_predict.tcl  Loop gain and stage poles of the LDO at one corner
# ==============================================================================

# Run by signoff as a command bench, once a corner, with the view (schematic
# or extracted) as its argument. Each point of the phase_margin row gets two
# decks: the loop with its Tian probe, and the stage benches on a copy of the
# cell with Cc left out. Results go to prediction.txt in the run folder.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root rimtune ngspice.tcl]

set view [lindex $argv 0]
if {$view ni {schematic extracted}} {
    puts stderr "ldo_predict.tcl: the view is schematic or extracted, not '$view'"
    exit 1
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "ldo_predict.tcl: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

set vins   {1.8 3.3}
set loads  {1u 20u 200u}
set cloads {0 50p}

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

# Cc left out: every MiM between rcc and VOUT
set netlist [read_text $env(SIGNOFF_NETLIST)]
set kept {}
set removed 0
foreach line [split $netlist \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 4
        && [string match -nocase *cap_mim_m3_1 [lindex $words 3]]
        && [lsort [string tolower [lrange $words 1 2]]] eq {rcc vout}} {
        incr removed
        continue
    }
    lappend kept $line
}
if {$removed == 0} {
    puts stderr "ldo_predict.tcl: no MiM capacitor between rcc and VOUT in $env(SIGNOFF_NETLIST)"
    exit 1
}
write_text [file join $folder cc_open.spice] \
    "* Written by benches/ldo_predict.tcl: the cell with its $removed Cc units left out\n[join $kept \n]"

# schematic devices whose operating point the model reads
set devices {}
set rc_length {}
if {$view eq "schematic"} {
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {$name in {XMA XMB XML2 XMP XMX1}} {
            dict set devices $name [string tolower [lindex $words 5]]
        }
        if {$name eq "XRC"} {
            foreach word $words {
                regexp {^l=(\S+)$} $word -> rc_length
            }
        }
    }
    if {[dict size $devices] != 5 || $rc_length eq ""} {
        puts stderr "ldo_predict.tcl: the schematic lacks XMA, XMB, XML2, XMP, XMX1 or the length of XRC"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The defaults of vref and vout stand above the header, so that a corner's
# own values in the header take their place.
proc common {title folder vin load cload netlist} {
    global root
    return [list $title \
        ".param vref=0.6 vout=1.2" \
        ".include [file join $folder header_novdd.spice]" \
        ".param vdd=$vin iload=$load cload=$cload" \
        ".include $netlist" \
        "" \
        "Vin   vin  0  {vdd}" \
        "Ven   en   0  {vdd}" \
        "Iload vout 0  {iload}" \
        "Cload vout 0  {cload}" \
        "Xdut  vin vout vsns vref en 0 ldo"]
}

# loop with its Tian probe, as the loop bench; on the schematic the model's
# operating point and passives too
proc loop_deck {folder vin load cload} {
    global root env view devices rc_length
    set lines [common "LDO prediction loop" $folder $vin $load $cload $env(SIGNOFF_NETLIST)]
    lappend lines \
        "Vref   vref 0    {vref}" \
        "Vprobe vsns vout dc 0 ac 1" \
        "Iprobe 0    vout dc 0 ac 0"
    if {$view eq "schematic"} {
        lappend lines \
            "* Rc copy at 0.1 V" \
            "Vrc  prc 0 0.1" \
            "XRCR prc 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=$rc_length"
    }
    lappend lines \
        ".include [file join $root benches ldo_nodes.inc]" \
        ".include [file join $root benches ldo_guard.inc]" \
        "" ".control" \
        "print v(vout) v(xdut.fb) v(vsns) vprobe#branch"
    if {$view eq "schematic"} {
        lappend lines "print vrc#branch" "print @c.xdut.xcc1.c1\[capacitance\]"
    }
    lappend lines \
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
    if {$view eq "schematic"} {
        dict for {device model} $devices {
            foreach parameter {gm gds cgg cgs cgd id gmbs capbd cgso cgdo} {
                lappend lines "print @m.xdut.[string tolower $device].m$model\[$parameter\]"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Stage benches on the copy without Cc: the gate's response to VREF with VOUT
# held at its point, then VOUT's response to the gate driven at its point.
# The holding sources are switched in through resistors after the guard.
proc stage_deck {folder vin load cload} {
    global root
    set lines [common "LDO prediction stages" $folder $vin $load $cload [file join $folder cc_open.spice]]
    lappend lines \
        "Vref  vref  0 dc {vref} ac 0" \
        "Vsns  vsns  vout 0" \
        "Vhold vhold 0 dc {vout} ac 0" \
        "Rhold vhold vout 1e12" \
        "Vgate vgate 0 dc 1 ac 0" \
        "Rgate vgate xdut.gate 1e12" \
        ".include [file join $root benches ldo_nodes.inc]" \
        ".include [file join $root benches ldo_guard.inc]" \
        "" ".control" \
        "let point_vout = v(vout)" \
        "let point_gate = v(xdut.gate)" \
        "print point_vout point_gate" \
        "alter vhold dc = point_vout" \
        "alter vgate dc = point_gate" \
        "alter rhold resistance = 1e-3" \
        "op" \
        "let held_vout = v(vout)" \
        "let held_gate = v(xdut.gate)" \
        "print held_vout held_gate" \
        "alter vref acmag = 1" \
        "ac dec 20 1 1g" \
        "wrdata gain_stage.txt v(xdut.gate)" \
        "alter vref acmag = 0" \
        "alter rhold resistance = 1e12" \
        "alter rgate resistance = 1e-3" \
        "op" \
        "let driven_vout = v(vout)" \
        "let driven_gate = v(xdut.gate)" \
        "print driven_vout driven_gate" \
        "alter vgate acmag = 1" \
        "ac dec 20 1 1g" \
        "wrdata output.txt v(vout)" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set decks {}
foreach vin $vins {
    foreach load $loads {
        foreach cload $cloads {
            set point "${load}_${cload}_$vin"
            set directory [file join $folder $point]
            file mkdir $directory
            ::rimtune::ngspice::spiceinit $directory [list "set numdgt=10"]
            write_text [file join $directory loop.sp] [loop_deck $folder $vin $load $cload]
            write_text [file join $directory stage.sp] [stage_deck $folder $vin $load $cload]
            dict set decks $point/loop [file join $directory loop.sp]
            dict set decks $point/stage [file join $directory stage.sp]
        }
    }
}
set results [::rimtune::ngspice::run_all $decks 1]

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

lassign [::rimtune::ngspice::report $decks $results $folder] report failures
write_text [file join $folder prediction.txt] "# $view $corner\n[join $report \n]\n"
puts "prediction_points = [expr {[dict size $decks] / 2}]"
puts "prediction_failures = $failures"
exit [expr {$failures > 0}]
