# ==============================================================================
# figures.test  Line, load and PSRR figures against second calculations
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

# ------------------------------------------------------------------------------
# Runs and scans
# ------------------------------------------------------------------------------

# Status, output and written columns of a deck at tt, 27 C, run once a key,
# so the tests that read the same run share it
proc wave_run {key deck vectors args} {
    global wave_runs root
    if {![info exists wave_runs($key)]} {
        set dir [makeDirectory wave_$key]
        set file [file join $dir wave.dat]
        set copy [wave_deck $deck wave_$key.sp $file $vectors]
        lassign [run_deck_on [file join $root cells ldo.spice] $copy tt 27 {*}$args] status output
        if {[regexp -line {^error: no operating point} $output]} {
            error "ngspice found no operating point on $deck: [string range $output end-400 end]"
        }
        set wave_runs($key) [list $status $output {*}[read_wave $file [llength $vectors]]]
        removeFile wave_$key.sp
        removeDirectory wave_$key
    }
    return $wave_runs($key)
}

proc dc_vout {vdd iload} {
    figure [run_deck benches/ldo_dc.sp tt 27 vdd $vdd iload $iload] vout_v
}

# greatest distance of VOUT from 1.2 V on either side
proc window_scan {times values} {
    set from [lindex $times 0]
    set to   [lindex $times end]
    expr {max([wave_peak $times $values $from $to max] - 1.2, 1.2 - [wave_peak $times $values $from $to min])}
}

# excess that the bench prints when VOUT leaves its window
proc window_excess {output} {
    if {![regexp -line {^error: VOUT leaves its 50 mV window by (\S+) V} $output -> excess]} {
        error "no window error in the output"
    }
    if {![::rimtune::ngspice::number $excess]} { error "garbled window excess $excess" }
    return $excess
}

# rejection in dB of the ripple run, fitted over its last two periods
proc ripple_psrr {times vin vout} {
    set ripple_in  [wave_sine $times $vin  250e-6 450e-6 10e3]
    set ripple_out [wave_sine $times $vout 250e-6 450e-6 10e3]
    list [expr {20 * log10($ripple_in / $ripple_out)}] $ripple_in
}

# ------------------------------------------------------------------------------
# Scanner
# ------------------------------------------------------------------------------

# 10 kHz sine of 0.5 mV on an offset and a slope, at uneven steps
proc sine_wave {name} {
    set rows {}
    set time 0.0
    set index 0
    while {$time <= 300e-6} {
        set value [expr {1.2 + 20 * $time + 0.5e-3 * sin(2 * acos(-1) * 10e3 * $time + 0.7)}]
        lappend rows [format "%.8e %.8e" $time $value]
        set time [expr {$time + ($index % 3 + 1) * 0.3e-6}]
        incr index
    }
    makeFile [join $rows \n] $name
}

test sine_fit {the fit returns the amplitude of a sine on a slope} -body {
    lassign [read_wave [sine_wave sine_fit.dat] 1] times values
    format %.4f [expr {[wave_sine $times $values 50e-6 250e-6 10e3] * 1e3}]
} -result 0.5000

test sine_fit_short {a window shorter than one period fails} -body {
    lassign [read_wave [sine_wave sine_short.dat] 1] times values
    wave_sine $times $values 50e-6 140e-6 10e3
} -returnCodes error -match glob -result {window of 0.* periods is shorter than one}

test sine_fit_sparse {a window of too few points fails} -body {
    lassign [read_wave [makeFile "0 1.2\n50e-6 1.3\n100e-6 1.2\n150e-6 1.1\n200e-6 1.2" sine_sparse.dat] 1] times values
    wave_sine $times $values 0 200e-6 10e3
} -returnCodes error -match glob -result {5 points are too few for 2* periods}

test ripple_missing_column {a ripple file without its VOUT column fails} -body {
    read_wave [makeFile "0 1.8 1.2\n1e-7 1.8\n2e-7 1.8 1.2" ripple_short.dat] 2
} -returnCodes error -match glob -result {*line 2 has 2 fields, not 3}

test window_excess_missing {output without the window error fails} -body {
    window_excess "reg_mv = 3.05\n"
} -returnCodes error -result {no window error in the output}

test window_excess_garbled {a garbled window excess fails} -body {
    window_excess "error: VOUT leaves its 50 mV window by 0x1F V on the ramp\n"
} -returnCodes error -result {garbled window excess 0x1F}

# ------------------------------------------------------------------------------
# Line and load against DC points
# ------------------------------------------------------------------------------

# Each level within 20 uV of its DC point, which also tells the two ends
# apart, and the figure within 0.02 of its value from them
proc regulation_compare {output name expected levels} {
    set misses {}
    dict for {level value} $levels {
        if {abs([figure $output $level] - $value) > 20e-6} {
            lappend misses "$level [figure $output $level] against $value"
        }
    }
    if {abs([figure $output $name] - $expected) > 0.02} {
        lappend misses "$name [figure $output $name] against [format %.4f $expected]"
    }
    if {[llength $misses]} { error [join $misses "; "] }
    format %.4f [expr {[figure $output $name] - $expected}]
}

test regulation_limits {a level 21 uV or a figure 0.021 off fails, 19 uV and 0.019 pass} -body {
    set levels {low_v 1.19956 high_v 1.19999}
    list [regulation_compare "reg = 0.306\nlow_v = 1.199579\nhigh_v = 1.19999\n" reg 0.287 $levels] \
        [catch {regulation_compare "reg = 0.287\nlow_v = 1.199581\nhigh_v = 1.19999\n" reg 0.287 $levels}] \
        [catch {regulation_compare "reg = 0.308\nlow_v = 1.19956\nhigh_v = 1.19999\n" reg 0.287 $levels}]
} -result {0.0190 1 1}

test regulation_missing {a missing level fails} -body {
    regulation_compare "reg = 0.287\nlow_v = 1.19956\n" reg 0.287 {low_v 1.19956 high_v 1.19999}
} -returnCodes error -result {figure high_v missing}

test regulation_garbled {a garbled figure fails} -body {
    regulation_compare "reg = 0.287\nlow_v = 1.19956\nhigh_v = nan\n" reg 0.287 {low_v 1.19956 high_v 1.19999}
} -returnCodes error -result {garbled figure high_v = nan}

# tt, 27 C, 100 uA
test line_against_dc {reg_mv_per_v against two dc runs at 1.8 V and 3.3 V} -body {
    set output [run_deck benches/ldo_line.sp tt 27 vdd 1.8 iload 100u]
    set low  [dc_vout 1.8 100u]
    set high [dc_vout 3.3 100u]
    regulation_compare $output reg_mv_per_v [expr {abs($high - $low) / 1.5 * 1e3}] \
        [dict create low_v $low high_v $high]
} -match glob -result *

# tt, 27 C, VIN 1.8 V
test load_against_dc {reg_mv against two dc runs at 1 uA and 200 uA} -body {
    set output [run_deck benches/ldo_load.sp tt 27 vdd 1.8]
    set light [dc_vout 1.8 1u]
    set heavy [dc_vout 1.8 200u]
    regulation_compare $output reg_mv [expr {abs($light - $heavy) * 1e3}] \
        [dict create light_v $light heavy_v $heavy]
} -match glob -result *

# ------------------------------------------------------------------------------
# 50 mV window
# ------------------------------------------------------------------------------

# VOUT follows twice the reference. On the line ramp of the cell with the
# start-up clamp it peaks about 34.3 mV above 1.2 V, so a reference 7.1 mV or
# 8.6 mV high puts the peak 48.5 mV or 51.5 mV above. On the load ramp it dips
# about 25.6 mV below, so a reference 11.45 mV or 12.94 mV low puts the dip
# 48.5 mV or 51.5 mV below.
foreach {name bench vref arguments} {
    line_high_inside benches/ldo_line.sp 0.6071  {vdd 1.8 iload 100u}
    line_high_past   benches/ldo_line.sp 0.6086  {vdd 1.8 iload 100u}
    load_low_inside  benches/ldo_load.sp 0.58855 {vdd 1.8}
    load_low_past    benches/ldo_load.sp 0.58706 {vdd 1.8}
} {
    set shifted($name) [list $bench $vref $arguments]
}

proc shifted_run {name} {
    global shifted
    lassign $shifted($name) bench vref arguments
    set deck [edited_deck $bench shift_$name.sp "Vref  vref 0  {vref}\n" "Vref  vref 0  $vref\n"]
    set run [wave_run $name $deck v(vout) {*}$arguments]
    removeFile shift_$name.sp
    return $run
}

foreach {name figure side} {
    line_high_inside reg_mv_per_v above
    load_low_inside  reg_mv       below
} {
    test window_$name "VOUT 48.5 mV $side 1.2 V passes the window" -body {
        lassign [shifted_run $name] status output times values
        set off [window_scan $times $values]
        list $status [dict exists [figures $output] $figure] [expr {$off > 0.047 && $off < 0.050}]
    } -result {0 1 1}
}

foreach {name side} {
    line_high_past above
    load_low_past  below
} {
    test window_$name "VOUT 51.5 mV $side 1.2 V fails the window with no figure" -body {
        lassign [shifted_run $name] status output times values
        set off [window_scan $times $values]
        set excess [window_excess $output]
        list $status [dict size [figures $output]] [expr {$excess > 0.050 && $excess < 0.053}] \
            [expr {abs($excess - $off) < 10e-6}]
    } -result {1 0 1 1}
}

# ------------------------------------------------------------------------------
# PSRR against a ripple in time
# ------------------------------------------------------------------------------

# A VIN ripple within 1 % of its 10 mV, and the rejection within 0.5 dB of
# the fit, which catches a sign or a factor of 2 (6 dB)
proc psrr_compare {output expected ripple_in} {
    if {abs($ripple_in / 10e-3 - 1) > 0.01} { error "VIN ripple of $ripple_in V" }
    set figure [figure $output psrr_10k_db]
    if {abs($figure - $expected) > 0.5} { error "psrr_10k_db $figure against [format %.3f $expected]" }
    format %.3f [expr {$figure - $expected}]
}

test psrr_limits {0.51 dB or a ripple 1.1 % off fails, 0.49 dB and 0.9 % pass} -body {
    list [psrr_compare "psrr_10k_db = 24.1\n" 23.61 10.09e-3] \
        [catch {psrr_compare "psrr_10k_db = 24.12\n" 23.61 10e-3}] \
        [catch {psrr_compare "psrr_10k_db = 23.1\n" 23.61 10e-3}] \
        [catch {psrr_compare "psrr_10k_db = 23.61\n" 23.61 9.89e-3} message] $message
} -result {0.490 1 1 1 {VIN ripple of 9.89e-3 V}}

test psrr_missing {output without the figure fails} -body {
    psrr_compare "gain_db = -23.6\n" 23.61 10e-3
} -returnCodes error -result {figure psrr_10k_db missing}

proc ripple_run {} {
    lassign [wave_run ripple tests/cases/psrr_ripple.sp {v(vin) v(vout)} vdd 1.8 iload 1u] status output times vin vout
    if {$status} { error "ripple run failed: [string range $output end-400 end]" }
    ripple_psrr $times $vin $vout
}

# tt, 27 C, VIN 1.8 V, 1 uA
test psrr_against_ripple {psrr_10k_db within 0.5 dB of a 10 kHz ripple in time} -body {
    set output [run_deck benches/ldo_psrr.sp tt 27 vdd 1.8 iload 1u]
    psrr_compare $output {*}[ripple_run]
} -match glob -result *

foreach {patch what} {
    psrr_sign.patch          {the sign of the gain}
    psrr_double_ripple.patch {an AC ripple of 2}
} {
    test psrr_fault_[file rootname $patch] "a bench with $what is caught" -body {
        set output [run_deck [patched_bench benches/ldo_psrr.sp $patch] tt 27 vdd 1.8 iload 1u]
        list [catch {psrr_compare $output {*}[ripple_run]} message] [regexp {^psrr_10k_db } $message]
    } -result {1 1}
}

cleanupTests
