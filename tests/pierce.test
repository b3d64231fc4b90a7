# ==============================================================================
# pierce.test  Sizing of the Pierce amplifier and its bench figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
lappend auto_path $root
package require rimtune

set crystal [::rimtune::crystal::read specs/crystal_7pf.tcl]
set limits {gain_margin 5 supply_max 500e-9 startup_max 1.0}

# ------------------------------------------------------------------------------
# Crystal network
# ------------------------------------------------------------------------------

# Without the feedback resistor and with C1 = C2 = 2 CL, a gain margin of 1
# needs gm_crit = 4 Rm w^2 (C0 + CL)^2 = 4 x 70e3 x (2 pi 32768)^2 x
# (8.3e-12)^2 = 0.8177 uS, the (gm C0)^2 term of the exact form adding
# about 0.05 %.
test gm_bare {gm for a margin of 1 against the hand gm_crit} -body {
    set gm [::rimtune::pierce::gm_for $crystal 1 14e-12 14e-12 1e30]
    format %.4f [expr {$gm * 1e6}]
} -result 0.8181

# A margin of 5 without the resistor solves the exact form, 5 Rm = gm C1 C2 /
# ((gm C0)^2 + w^2 (C0 (C1 + C2) + C1 C2)^2), a quadratic in gm: with
# a = 5 Rm C0^2 = 5.915e-19, b = C1 C2 = 1.96e-22 and c = 5 Rm w^2 (232.4e-24)^2
# = 8.0137e-28, gm = (b - sqrt(b^2 - 4 a c)) / (2 a) = 4.140 uS.
test gm_loss {gm for a margin of 5 against the hand quadratic, and the resistor's loss} -body {
    set bare [::rimtune::pierce::gm_for $crystal 5 14e-12 14e-12 1e30]
    set lossy [::rimtune::pierce::gm_for $crystal 5 14e-12 14e-12 10e6]
    list [expr {$lossy > $bare}] [format %.3f [expr {$bare * 1e6}]]
} -result {1 4.140}

# Without the resistor the negative resistance peaks at gm = w D / C0, at
# C1 C2 / (2 w D C0) = 196e-24 / (2 x 205887.6 x 232.4e-24 x 1.3e-12)
# = 1575.5 kOhm, below the 2100 kOhm that a 420 kOhm crystal needs.
test gm_peak {a crystal whose negative resistance cannot reach its margin is refused at the hand peak} -body {
    set lossy [::rimtune::crystal::read tests/cases/pierce_lossy_crystal.tcl]
    catch {::rimtune::pierce::gm_for $lossy 5 14e-12 14e-12 1e30} message
    regexp {peaks at ([0-9.]+) kOhm, below the 2100.0 kOhm of a gain margin of 5} $message -> peak
    expr {abs($peak / 1575.5 - 1) < 1e-3 ? "at the hand peak" : $message}
} -result {at the hand peak}

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# 1.3 MOhm is 1.3e6 x 0.294 / 2000 + 0.0592 = 191.16 um; 14.314 pF is 14
# units of 22.46 um, 2 fF/um2 x 22.61^2 = 1.02242 pF each, 14.3139 pF.
test resistor_hand {bias resistor length against the hand value} -body {
    ::rimtune::pierce::resistor_length 1.3e6
} -result 191.16

test capacitor_hand {load capacitor units against the hand value} -body {
    lassign [::rimtune::pierce::capacitor 14.314e-12] count side
    list $count $side [format %.4f [expr {[::rimtune::pierce::capacitance $count $side] * 1e12}]]
} -result {14 22.46 14.3139}

# ------------------------------------------------------------------------------
# Worst figures and choice
# ------------------------------------------------------------------------------

proc run_figures {margin supply startup} {
    return [dict create gain_margin $margin supply_na $supply startup_ms $startup]
}

test worst_first {worst figures when the first run is worst} -body {
    ::rimtune::pierce::worst [dict create a [run_figures 4 450 700] b [run_figures 6 300 400]]
} -result {{4 a} {450 a} {700 a}}

test worst_last {worst figures when the last run is worst} -body {
    ::rimtune::pierce::worst [dict create a [run_figures 6 300 400] b [run_figures 4 450 700]]
} -result {{4 b} {450 b} {700 b}}

test worst_missing {a run without its start-up is refused} -body {
    ::rimtune::pierce::worst [dict create a [dict create gain_margin 5 supply_na 300]]
} -returnCodes error -result {pierce: the run at a printed no startup_ms}

proc trial {rb margin supply startup {cl_error 0}} {
    return [dict create rb $rb margin $margin supply_na $supply startup_ms $startup cl_error $cl_error]
}

test choose_met {a trial that meets every limit exactly is chosen} -body {
    ::rimtune::pierce::choose [list [trial 100 5 500 1000]] $limits
} -result 0

foreach {name entry} {
    choose_margin  {100 4.99 400 500}
    choose_supply  {100 6 500.1 500}
    choose_startup {100 6 400 1000.1}
    choose_load    {100 6 400 500 0.051e-12}
} {
    test $name "a trial just past one limit is not chosen" -body {
        ::rimtune::pierce::choose [list [trial {*}$entry]] $limits
    } -result -1
}

test choose_longer_first {the longer resistor is chosen when it comes first} -body {
    ::rimtune::pierce::choose [list [trial 200 5.1 300 600] [trial 150 6 400 500]] $limits
} -result 0

test choose_longer_last {the longer resistor is chosen when it comes last} -body {
    ::rimtune::pierce::choose [list [trial 150 6 400 500] [trial 200 5.1 300 600]] $limits
} -result 1

# ------------------------------------------------------------------------------
# Refusals of the sizing
# ------------------------------------------------------------------------------

# 200 kOhm needs 13.29 uS, which takes at least 13.29 uS x 34.31 mV x 1.125
# = 513 nA at the weak-inversion limit of gm/ID at 125 C, so the sizing
# refuses it before it reads any gm/ID table.
test refuse_heavy {a crystal beyond the supply row is refused and nothing is written} -body {
    set out [file join [makeDirectory pierce_heavy] pierce.spice]
    set status [catch {::rimtune::pierce::run tests/cases/pierce_heavy_crystal.tcl templates/pierce.spice $out \
        -work [file join [file dirname $out] work] -gmid [file join [file dirname $out] no_tables]} message]
    list $status [file exists $out] [file exists [file rootname $out]_crystal.inc] \
        [regexp {^pierce: the crystal needs gm [0-9.]+ uS for a gain margin of 5, which takes at least [0-9.]+ nA against the supply row's 500.0 nA$} $message]
} -output * -match glob -result {1 0 0 1}

test refuse_crystal {a garbled crystal is refused and nothing is written} -body {
    set out [file join [makeDirectory pierce_garbled] pierce.spice]
    set status [catch {::rimtune::pierce::run tests/cases/crystal_bad_number.tcl templates/pierce.spice $out \
        -work [file join [file dirname $out] work]} message]
    list $status [file exists $out]
} -result {1 0}

# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------

test log_read {figures of a run log of the osc bench} -body {
    dict get [::rimtune::pierce::read_log tests/cases/pierce_log.txt] gain_margin
} -result 6.36266

test log_short {a log without the pulling is refused} -body {
    ::rimtune::pierce::read_log tests/cases/pierce_log_short.txt
} -returnCodes error -result {pierce: tests/cases/pierce_log_short.txt gives no pull_ppm}

test log_garbled {a garbled figure is refused} -body {
    ::rimtune::pierce::read_log tests/cases/pierce_log_garbled.txt
} -returnCodes error -result {pierce: tests/cases/pierce_log_garbled.txt gives gain_margin = '6.3x', which is no number}

test log_missing {a missing log is refused} -body {
    ::rimtune::pierce::read_log tests/cases/nofile.txt
} -returnCodes error -result {pierce: tests/cases/nofile.txt is missing}

# ------------------------------------------------------------------------------
# Bench against the hand value
# ------------------------------------------------------------------------------

# The committed cell at tt, 27 C and 1.2 V: the bench's gain margin against
# gm / gm_crit from the amplifier's own gm at the same operating point. The
# bench counts the feedback resistor, gds and Cgd, which the hand value
# leaves out, so it reads some 12 % lower.
test gain_margin_hand {the bench's gain margin within 15 % of gm over gm_crit} -body {
    set deck [makeFile [string map [list {let supply_na = supply * 1e9} \
        "let supply_na = supply * 1e9\nlet gm_op = @m.xdut.xma.msky130_fd_pr__nfet_01v8\[gm\]\necho \"gm_op = \$&gm_op\""] \
        [read [open benches/pierce_osc.sp]]] pierce_hand.sp]
    set output [run_deck_on cells/pierce.spice $deck tt 27 vdd 1.2]
    set output [lindex $output 1]
    set gm [figure $output gm_op]
    set margin [figure $output gain_margin]
    set hand [expr {$gm / [::rimtune::crystal::gm_crit $crystal]}]
    set ratio [expr {$margin / $hand}]
    expr {abs($ratio - 1) <= 0.15 ? "within 15 %" : "bench $margin, hand $hand"}
} -result {within 15 %}

cleanupTests
