# ==============================================================================
# step.test  Step bench figures against second calculations
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

# ------------------------------------------------------------------------------
# Runs and scans
# ------------------------------------------------------------------------------

# Output and VOUT of a deck at tt, 27 C, run once a key, so the tests that
# read the same bench share one run.
proc step_wave {key deck args} {
    global step_waves
    if {![info exists step_waves($key)]} {
        set dir [makeDirectory wave_$key]
        set file [file join $dir vout.dat]
        set copy [wave_deck $deck wave_$key.sp $file v(vout)]
        set output [run_deck $copy tt 27 {*}$args]
        set step_waves($key) [list $output {*}[read_wave $file 1]]
        removeFile wave_$key.sp
        removeDirectory wave_$key
    }
    return $step_waves($key)
}

# Figures of the step bench from its VOUT. Edges at 20 us and 60 us, each
# level the average of the 2 us before the next edge or the end, and a band
# of 1 % of 1.2 V.
proc step_scan {times values} {
    set band  0.012
    set light [wave_average $times $values 18e-6 20e-6]
    set heavy [wave_average $times $values 58e-6 60e-6]
    set end   [wave_average $times $values 108e-6 110e-6]
    set rise  [expr {([wave_settle $times $values 20e-6 60e-6 $heavy $band] - 20e-6) * 1e6}]
    set fall  [expr {([wave_settle $times $values 60e-6 110e-6 $end $band] - 60e-6) * 1e6}]
    dict create \
        undershoot_mv  [expr {($light - [wave_peak $times $values 20e-6 60e-6 min]) * 1e3}] \
        overshoot_mv   [expr {([wave_peak $times $values 60e-6 110e-6 max] - $end) * 1e3}] \
        settle_rise_us $rise \
        settle_fall_us $fall \
        settle_us      [expr {max($rise, $fall)}]
}

# Overshoot or undershoot and settling of a single edge, the level being the
# average of the last 2 us of the run
proc edge_scan {times values edge sense} {
    set stop   [lindex $times end]
    set before [wave_average $times $values [expr {$edge - 2e-6}] $edge]
    set level  [wave_average $times $values [expr {$stop - 2e-6}] $stop]
    set settle [expr {([wave_settle $times $values $edge $stop $level 0.012] - $edge) * 1e6}]
    if {$sense eq "max"} {
        set peak [expr {([wave_peak $times $values $edge $stop max] - $level) * 1e3}]
    } else {
        set peak [expr {($before - [wave_peak $times $values $edge $stop min]) * 1e3}]
    }
    list $peak $settle
}

# every printed figure within 0.02 mV or 0.01 us of its second calculation
proc step_compare {output scan} {
    set misses {}
    dict for {name value} $scan {
        set printed [figure $output $name]
        set limit [expr {[string match *_mv $name] ? 0.02 : 0.01}]
        if {abs($printed - $value) > $limit} {
            lappend misses "$name $printed against [format %.4f $value]"
        }
    }
    if {[llength $misses]} { error [join $misses "; "] }
    return [expr {[dict get $scan settle_rise_us] > [dict get $scan settle_fall_us] ? "rise" : "fall"}]
}

# ------------------------------------------------------------------------------
# Scanner
# ------------------------------------------------------------------------------

# two pulses of 20 mV and 30 mV above a 1.2 V level, in either order
proc pulse_wave {name first second} {
    set rows {}
    foreach {time value} [list 0 1.2 1e-6 1.2 2e-6 [expr {1.2 + $first}] 3e-6 1.2 \
            4e-6 1.2 5e-6 [expr {1.2 + $second}] 6e-6 1.2 10e-6 1.2] {
        lappend rows "$time $value"
    }
    return [makeFile [join $rows \n] $name]
}

test wave_missing {a missing wrdata file fails} -body {
    read_wave [file join [temporaryDirectory] no_such_wave.dat] 1
} -returnCodes error -match glob -result {couldn't open*}

test wave_garbled {a garbled value fails} -body {
    read_wave [makeFile "0 1.2\n1e-6 1.2x\n2e-6 1.2" wave_garbled.dat] 1
} -returnCodes error -match glob -result {*line 2 has a garbled number 1.2x}

test wave_nan {a nan value fails} -body {
    read_wave [makeFile "0 1.2\n1e-6 nan\n2e-6 1.2" wave_nan.dat] 1
} -returnCodes error -match glob -result {*line 2 has a garbled number nan}

test wave_short_line {a line without its value fails} -body {
    read_wave [makeFile "0 1.2\n1e-6\n2e-6 1.2" wave_short.dat] 1
} -returnCodes error -match glob -result {*line 2 has 1 fields, not 2}

test wave_backward {a time that goes back fails} -body {
    read_wave [makeFile "0 1.2\n2e-6 1.2\n1e-6 1.2" wave_backward.dat] 1
} -returnCodes error -match glob -result {*line 3 goes back in time to 1e-6}

test wave_single_point {a file of one point fails} -body {
    read_wave [makeFile "0 1.2" wave_single.dat] 1
} -returnCodes error -match glob -result {*fewer than two points}

test wave_outside {a window beyond the data fails} -body {
    lassign [read_wave [pulse_wave wave_outside.dat 0.02 0.03] 1] times values
    wave_average $times $values 8e-6 12e-6
} -returnCodes error -result {window 8e-6 to 12e-6 lies outside the data}

test wave_average_ramp {the average of a ramp is its middle} -body {
    lassign [read_wave [makeFile "0 0\n1e-6 1\n3e-6 3" wave_ramp.dat] 1] times values
    format %.6f [wave_average $times $values 0.5e-6 2.5e-6]
} -result 1.500000

test wave_peak_orders {the greater pulse is found first or second} -body {
    lassign [read_wave [pulse_wave wave_larger_first.dat 0.03 0.02] 1] t1 v1
    lassign [read_wave [pulse_wave wave_larger_second.dat 0.02 0.03] 1] t2 v2
    list [wave_peak $t1 $v1 0 10e-6 max] [wave_peak $t2 $v2 0 10e-6 max] \
        [wave_peak $t1 $v1 0 4e-6 max] [wave_peak $t2 $v2 0 4e-6 max]
} -result {1.23 1.23 1.23 1.22}

test wave_least_orders {the lower dip is found first or second} -body {
    lassign [read_wave [pulse_wave wave_lower_first.dat -0.03 -0.02] 1] t1 v1
    lassign [read_wave [pulse_wave wave_lower_second.dat -0.02 -0.03] 1] t2 v2
    list [wave_peak $t1 $v1 0 10e-6 min] [wave_peak $t2 $v2 0 10e-6 min]
} -result {1.17 1.17}

# the last pulse past the band sets the time, whichever pulse is greater
test wave_settle_orders {settling ends on the last pulse in either order} -body {
    lassign [read_wave [pulse_wave wave_settle_first.dat 0.03 0.02] 1] t1 v1
    lassign [read_wave [pulse_wave wave_settle_second.dat 0.02 0.03] 1] t2 v2
    list [format %.3f [expr {[wave_settle $t1 $v1 0 10e-6 1.2 0.012] * 1e6}]] \
        [format %.3f [expr {[wave_settle $t2 $v2 0 10e-6 1.2 0.012] * 1e6}]]
} -result {5.400 5.600}

test wave_settle_band_edge {a pulse just inside the band is settled, one just past is not} -body {
    lassign [read_wave [pulse_wave wave_inside.dat 0.03 0.0119] 1] t1 v1
    lassign [read_wave [pulse_wave wave_past.dat 0.03 0.0121] 1] t2 v2
    list [format %.3f [expr {[wave_settle $t1 $v1 0 10e-6 1.2 0.012] * 1e6}]] \
        [format %.3f [expr {[wave_settle $t2 $v2 0 10e-6 1.2 0.012] * 1e6}]]
} -result {2.600 5.008}

test wave_settle_below {a dip below the band counts as well as a pulse above} -body {
    lassign [read_wave [pulse_wave wave_below.dat 0.03 -0.03] 1] times values
    format %.3f [expr {[wave_settle $times $values 0 10e-6 1.2 0.012] * 1e6}]
} -result 5.600

test wave_settle_unsettled {a wave outside the band at the end fails} -body {
    lassign [read_wave [makeFile "0 1.2\n1e-6 1.2\n2e-6 1.23" wave_unsettled.dat] 1] times values
    wave_settle $times $values 0 2e-6 1.2 0.012
} -returnCodes error -result {outside the band of 0.012 around 1.2 at 2e-6}

test step_compare_limits {a figure 0.021 mV or 0.011 us off fails, 0.019 mV and 0.009 us pass} -body {
    set scan {undershoot_mv 100.0 settle_rise_us 5.0 settle_fall_us 3.0}
    list [step_compare "undershoot_mv = 100.019\nsettle_rise_us = 5.009\nsettle_fall_us = 3.0\n" $scan] \
        [catch {step_compare "undershoot_mv = 100.021\nsettle_rise_us = 5.0\nsettle_fall_us = 3.0\n" $scan}] \
        [catch {step_compare "undershoot_mv = 100.0\nsettle_rise_us = 5.0\nsettle_fall_us = 2.989\n" $scan}]
} -result {rise 1 1}

test step_compare_missing {output without a figure fails} -body {
    step_compare "undershoot_mv = 100.0\nsettle_rise_us = 5.0\n" {undershoot_mv 100.0 settle_rise_us 5.0 settle_fall_us 3.0}
} -returnCodes error -result {figure settle_fall_us missing}

test step_compare_garbled {a garbled figure fails} -body {
    step_compare "undershoot_mv = 1e999\nsettle_rise_us = 5.0\nsettle_fall_us = 3.0\n" {undershoot_mv 100.0 settle_rise_us 5.0 settle_fall_us 3.0}
} -returnCodes error -result {garbled figure undershoot_mv = 1e999}

# ------------------------------------------------------------------------------
# Bench against its own VOUT
# ------------------------------------------------------------------------------

# tt, 27 C, VIN 1.8 V: without a load capacitor the rising edge settles last
test step_wave_no_cap {every step figure against a scan of VOUT, no load capacitor} -body {
    lassign [step_wave bench benches/ldo_step.sp vdd 1.8] output times values
    step_compare $output [step_scan $times $values]
} -result rise

# tt, 27 C, VIN 1.8 V: with 50 pF VOUT rings after the falling edge, which
# then settles last
test step_wave_50p {every step figure against a scan of VOUT, 50 pF} -body {
    lassign [step_wave bench_50p benches/ldo_step.sp vdd 1.8 cload 50p] output times values
    step_compare $output [step_scan $times $values]
} -result fall

# ------------------------------------------------------------------------------
# Bench against single edges
# ------------------------------------------------------------------------------

# tt, 27 C, VIN 1.8 V, no load capacitor
test step_undershoot_second_sim {step bench undershoot within 10 % of the rising edge alone} -body {
    set bench  [lindex [step_wave bench benches/ldo_step.sp vdd 1.8] 0]
    set single [lindex [step_wave rise_only tests/cases/step_rise_only.sp] 0]
    set undershoot [figure $bench undershoot_mv]
    set dip        [figure $single dip_mv]
    set ratio [expr {$undershoot / $dip}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        error "undershoot $undershoot mV against $dip mV"
    }
    set ratio
} -match glob -result *

# The rising edge alone ends 20 us after the edge, where VOUT still creeps up
# by about 0.6 mV towards the bench's level, so its settling reads some
# 0.15 us early. Hence 0.25 us here.
test step_rise_settle {settle_rise_us within 0.25 us of the rising edge alone} -body {
    set bench [lindex [step_wave bench benches/ldo_step.sp vdd 1.8] 0]
    lassign [step_wave rise_only tests/cases/step_rise_only.sp] output times values
    lassign [edge_scan $times $values 5e-6 min] dip settle
    set printed [figure $bench settle_rise_us]
    if {abs($printed - $settle) > 0.25} { error "settle_rise_us $printed against $settle" }
    format %.3f [expr {$printed - $settle}]
} -match glob -result *

test step_fall_single {overshoot within 3 % and settle_fall_us within 0.25 us of the falling edge alone} -body {
    set bench [lindex [step_wave bench benches/ldo_step.sp vdd 1.8] 0]
    lassign [step_wave fall_only tests/cases/step_fall_only.sp] output times values
    lassign [edge_scan $times $values 25e-6 max] peak settle
    set overshoot [figure $bench overshoot_mv]
    set fall      [figure $bench settle_fall_us]
    if {abs($overshoot / $peak - 1) > 0.03 || abs($fall - $settle) > 0.25} {
        error "overshoot $overshoot mV against $peak mV, settle_fall_us $fall against $settle"
    }
    list [format %.4f [expr {$overshoot / $peak}]] [format %.3f [expr {$fall - $settle}]]
} -match glob -result *

# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

test step_fault_swapped_error {settling timed against the other edge's band is caught} -body {
    set bench [patched_bench benches/ldo_step.sp step_swapped_error.patch]
    lassign [step_wave swapped $bench vdd 1.8] output times values
    list [catch {step_compare $output [step_scan $times $values]} message] \
        [regexp {settle_rise_us} $message] [regexp {settle_fall_us} $message]
} -result {1 1 1}

# 50 pF, so that the falling edge leaves the band twice
test step_fault_rise_last {settling taken at the last exit from the band is caught} -body {
    set bench [patched_bench benches/ldo_step.sp step_rise_last.patch]
    lassign [step_wave rise_last $bench vdd 1.8 cload 50p] output times values
    list [catch {step_compare $output [step_scan $times $values]} message] \
        [regexp {settle_rise_us} $message] [regexp {settle_fall_us} $message]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

# tt, 27 C, VIN 1.8 V, no load capacitor: free steps against the 5 ns cap
test step_against_5ns {undershoot within 1 mV of the same deck at a 5 ns step} -body {
    set text [read_text benches/ldo_step.sp]
    set capped [regsub {option reltol=1e-4 trtol=1\ntran 5n 110u 0 1u\n} $text "tran 5n 110u\n"]
    if {$capped eq $text} { error "no tran line to cap in the step bench" }
    set deck [makeFile $capped step_5ns.sp]
    set free [figure [lindex [step_wave bench benches/ldo_step.sp vdd 1.8] 0] undershoot_mv]
    set fine [figure [run_deck $deck tt 27 vdd 1.8] undershoot_mv]
    removeFile step_5ns.sp
    set difference [expr {abs($free - $fine)}]
    if {$difference > 1.0} { error "undershoot $free mV against $fine mV at 5 ns" }
    format %.3f $difference
} -match glob -result *

cleanupTests
