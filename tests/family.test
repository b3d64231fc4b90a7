# ==============================================================================
# family.test  Sizing of a family member other than the default
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
lappend auto_path $root
package require rimtune

# The low-power member (1.0 V from VREF 0.5 V, 0.5 uA to 50 uA, 20 pF, 3 uA)
# is sized from pfet_g5v0d10v5 tables of its own, at the two corners that the
# sizing looks up, with two ngspice processes at once.
set member tests/cases/family_low_power.tcl
set spec   [::rimtune::spec::read $member]
set rules  $::rimtune::size::rules
set folder [makeDirectory family_member]
set tables [file join $folder gmid]
::rimtune::gmid::build -out $tables -devices pfet_g5v0d10v5 -corners {{ss -40} {tt 125}} -jobs 2
set cell [file join $folder ldo.spice]
set status [catch {exec [file join $root bin rimtune] size $member -out $cell -work [file join $folder work] \
    -gmid $tables -jobs 2 2>@1} printout]

# instance name -> {w l nf count} of the sized netlist
proc instances {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set name [lindex $line 0]
        foreach key {w l nf} {
            set $key {}
            regexp "\\m$key=(\\S+)" $line -> $key
        }
        dict set result $name [list $w $l $nf]
    }
    return $result
}

proc count {sized stem} {
    llength [lsearch -all -regexp [dict keys $sized] "^$stem\[0-9\]+\$"]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test family_sized {the low-power member is sized and written} -body {
    list $status [file exists $cell] [lindex [split [string trim $printout] \n] end]
} -result [list 0 1 "wrote $cell"]

set sized [instances $cell]

# By hand: the bias branches take a quarter of 3 uA at 125 C, 0.75 uA, which
# with 0.780 of the resistor and the 1.3265 rise of absolute temperature over
# 4.8125 units gives 91.6 nA at 27 C, so XRB needs 53.5 mV / 91.6 nA = 583.8
# kOhm, 79.2 um of the 0.35 um strip, drawn 80 um.
test family_bias {XRB is drawn 80 um from the quarter of the quiescent budget} -body {
    lindex [dict get $sized XRB] 1
} -result 80

# By hand: a third of 3 uA at 125 C is 1 uA, so the divider is 1.0 V / (2 x
# 1 uA x 0.780) = 641 kOhm a half, 434.0 um, drawn 440 um; its mismatch floor
# is 176.4 um.
test family_divider {the divider halves are drawn 440 um} -body {
    list [lindex [dict get $sized XR1] 1] [lindex [dict get $sized XR2] 1]
} -result {440 440}

test family_pass {the pass width is a trial width of the 50 uA list at or above its floor} -body {
    lassign [dict get $sized XMP] width length fingers
    regexp {pass floor: [0-9.]+ uA/um at VSG ([0-9.]+) V, ss, -40 C, so at least ([0-9.]+) um} $printout -> vsg floor
    list [expr {$width in [::rimtune::size::trial_widths $spec $rules]}] [expr {$width >= $floor}] \
        $vsg $length [expr {$fingers == int(ceil($width / 5.0 - 1e-9))}]
} -result {1 1 1.50 0.5 1}

# By hand: 6 pF x 49.5 uA / 199 uA x 0.150 V / 0.100 V = 2.24 pF, three squares.
test family_output_capacitor {the output capacitor has three squares} -body {
    count $sized XCO
} -result 3

test family_clamp {the clamp pull-up carries 1.15 times Cc at 1.5 V/us on a 5-unit grid} -body {
    set cc [expr {[count $sized XCC] * [::rimtune::size::mim 22.2 22.2]}]
    set current [expr {0.0535 / [::rimtune::size::xhigh 0.35 80]}]
    set units [expr {int(5 * ceil(1.15 * $cc * 1.5e6 / $current / 5 - 1e-9))}]
    list [expr {[lindex [dict get $sized XMK8] 2] == $units}] [expr {[lindex [dict get $sized XMK13] 2] * 2 >= $units}]
} -result {1 1}

# The load step alone draws 12.5 um and the crossings 15 um, so the tail is
# drawn 1.2 times the hand sizing's 6 um.
test family_widths_kept {a smaller bias current keeps the mirror widths, and the tail follows the crossings} -body {
    list [lindex [dict get $sized XMT] 0] [lindex [dict get $sized XMB3] 0] [lindex [dict get $sized XMB4] 2]
} -result {7.5 4 4}

# ------------------------------------------------------------------------------
# Schematic bench
# ------------------------------------------------------------------------------

# By hand at tt, 27 C: the divider of two 440 um halves draws 1.0 V / (2 x
# 650.0 kOhm) = 0.769 uA and the 4.8125 bias units of 53.5 mV / 589.8 kOhm
# = 90.7 nA draw 0.437 uA, 1.206 uA together. The bench runs with
# ngbehavior=hsa, which lowers the bias by some 3 %, and counts the leakage of
# the pass device and the clamp, so it is held to 15 % of the sum.
test family_dc {the dc bench on the sized member gives VOUT within 3 % of 1.0 V and iq near the rules' figure} -body {
    set output [run_deck_on $cell benches/ldo_dc.sp tt 27 vdd 1.8 iload 50u vref 0.5 vout 1.0]
    lassign $output code text
    if {$code} { error "dc bench failed: [string range $text end-300 end]" }
    set vout [figure $text vout_v]
    set iq [figure $text iq_ua]
    set divider [expr {1.0 / (2 * [::rimtune::size::xhigh 1.41 440])}]
    set bias [expr {4.8125 * 0.0535 / [::rimtune::size::xhigh 0.35 80]}]
    set expected [expr {($divider + $bias) * 1e6}]
    list [expr {abs($vout - 1.0) <= 0.03}] [expr {abs($iq / $expected - 1) <= 0.15}] \
        [format %.3f $expected] [format %.3f $vout] [format %.3f $iq]
} -match glob -result {1 1 1.206 *}

# ------------------------------------------------------------------------------
# Pass device against the load step
# ------------------------------------------------------------------------------

# The sizing reads the VSG change from the gm/ID table, which is swept at
# 10 um and scaled, so a DC sweep of the drawn 50 um device is the second
# calculation: 2.504 uA and 201.5 uA, the default's loads with its divider,
# at VSD 0.6 V, tt, 125 C.
test family_vsg_change {the table's VSG change of the hand sizing's pass device agrees with a DC sweep within 5 %} -body {
    set divider [expr {1.2 / (2 * [::rimtune::size::xhigh 1.41 270])}]
    set table [lindex [::rimtune::size::vsg_change $tables $rules 1.8 1.2 1e-6 200e-6 50 $divider] 0]
    set deck [makeFile [join [list "pass device VSG" \
        "Vs s 0 1.8" "Vd d 0 1.2" "Vsg s g 0" \
        "X1 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10" \
        ".control" "dc Vsg 0 1.8 0.001" "let id = i(Vd)" \
        "meas dc vlight when id=[expr {1e-6 + $divider}]" \
        "meas dc vheavy when id=[expr {200e-6 + $divider}]" \
        "let change = vheavy - vlight" "echo \"change = \$&change\"" ".endc" ".end"] \n] vsg.sp]
    lassign [run_deck_on /dev/null $deck tt 125] code text
    removeFile vsg.sp
    if {$code} { error "sweep failed: [string range $text end-300 end]" }
    set swept [figure $text change]
    list [expr {abs($table / $swept - 1) <= 0.05}] [format "%.1f mV against %.1f mV" [expr {$table * 1e3}] [expr {$swept * 1e3}]]
} -match glob -result {1 *}

set default [::rimtune::spec::read specs/sensor_node.tcl]

test family_step_width_hand {the hand sizing's 50 um is taken at exactly the hand sizing's VSG change} -body {
    ::rimtune::size::step_width $default $rules $::rimtune::size::hand $tables {40 50 60} 50
} -output * -match glob -result 50

test family_step_width_past {1 mV less of undershoot takes the next width} -body {
    ::rimtune::size::step_width [dict replace $default undershoot_max 0.149] $rules $::rimtune::size::hand \
        $tables {60 50 40} 50
} -output * -match glob -result 60

test family_step_width_none {no width within the bound stops the sizing with the best figure} -body {
    ::rimtune::size::step_width [dict replace $default undershoot_max 0.05] $rules $::rimtune::size::hand \
        $tables {50 60} 50
} -returnCodes error -match glob -result {size: no trial width keeps the VSG change within 266 mV of the undershoot row (50 mV); the best is 397 mV at 60 um}

test family_sense_hand {the hand sizing's point gives its six sense squares} -body {
    ::rimtune::size::sense_squares $default $rules $::rimtune::size::hand $tables
} -output * -match glob -result 6

test family_sense_smaller_cc {a Cc below the hand sizing's keeps the six squares, a larger one takes more} -body {
    list [::rimtune::size::sense_squares $default $rules [dict replace $::rimtune::size::hand CC_N 1] $tables] \
        [::rimtune::size::sense_squares $default $rules [dict replace $::rimtune::size::hand CC_N 4] $tables]
} -output * -match glob -result {6 12}

removeDirectory family_member
cleanupTests
