# ==============================================================================
# ring.test  Swing-back ratio of the ring bench
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

# ------------------------------------------------------------------------------
# Measure on drawn waveforms
# ------------------------------------------------------------------------------

# status, ring_ratio or the first error line of a case of tests/cases
proc ring_case {name} {
    lassign [run_deck_on cells/ldo.spice tests/cases/ring_$name.sp tt 27] status output
    if {[regexp -line {^error: (.*)$} $output -> message]} {
        return [list $status error $message]
    }
    return [list $status [figure $output ring_ratio]]
}

test ring_one {a dip of 1 mV and a swing-back of 0.2 mV read 0.2} -body {
    ring_case one
} -result {0 0.2}

test ring_rising {of two swing-backs, 0.1 mV then 0.15 mV, the greater is read} -body {
    ring_case rising
} -result {0 0.15}

test ring_falling {of two swing-backs, 0.15 mV then 0.1 mV, the greater is read} -body {
    ring_case falling
} -result {0 0.15}

test ring_none {a dip without a swing-back reads 0} -body {
    ring_case none
} -result {0 0}

test ring_drift_inside {end levels 0.9 % of the dip apart pass} -body {
    ring_case drift_inside
} -result {0 0}

test ring_drift_past {end levels 1.1 % of the dip apart fail} -body {
    lrange [ring_case drift_past] 0 1
} -result {1 error}

test ring_still_falling {VOUT still falling at the end fails} -body {
    lrange [ring_case still_falling] 0 1
} -result {1 error}

test ring_no_dip {VOUT that never dips fails} -body {
    ring_case no_dip
} -result {1 error {VOUT does not dip after the load step}}

test ring_no_vout {a run without VOUT fails} -body {
    ring_case no_vout
} -result {1 error {VOUT does not dip after the load step}}

# ------------------------------------------------------------------------------
# Bench against its own VOUT
# ------------------------------------------------------------------------------

# dip and swing-back of a VOUT waveform, as the include file defines them
proc ring_scan {times values} {
    set settled [wave_average $times $values 115e-6 120e-6]
    set low 1e9
    set at 0
    foreach time $times value $values {
        if {$time >= 20e-6 && $value < $low} { set low $value; set at $time }
    }
    set dip [expr {$settled - $low}]
    set level [expr {$low + 0.01 * $dip}]
    set back 0.0
    set after 0
    foreach time $times value $values {
        if {$time <= $at} continue
        if {$value >= $level} { set after 1 }
        if {$after} { set back [expr {max($back, $value - $settled)}] }
    }
    list [expr {$back / $dip}] [expr {$dip * 1e6}]
}

# tt, 27 C, VIN 1.8 V, 1 uA, 50 pF, where VOUT swings back
test ring_wave_50p {ring_ratio and dip_uv against a scan of VOUT} -body {
    set dir [makeDirectory ring_wave]
    set file [file join $dir vout.dat]
    set copy [wave_deck benches/ldo_ring.sp ring_wave.sp $file v(vout)]
    set output [run_deck $copy tt 27 vdd 1.8 iload 1u cload 50p]
    lassign [read_wave $file 1] times values
    removeFile ring_wave.sp
    removeDirectory ring_wave
    lassign [ring_scan $times $values] ratio dip
    set printed [figure $output ring_ratio]
    set printed_dip [figure $output dip_uv]
    if {abs($printed - $ratio) > 0.005 || abs($printed_dip / $dip - 1) > 0.01} {
        error "ring_ratio $printed against $ratio, dip_uv $printed_dip against $dip"
    }
    if {$ratio <= 0} { error "no swing-back at this point: $ratio" }
    format %.4f $printed
} -match glob -result *

# ------------------------------------------------------------------------------
# Bench against the loop bench
# ------------------------------------------------------------------------------

# Swing-back of a loop of an integrator and one pole at a margin (degrees),
# from its damping, found by bisection (Transient Path Study, Section 9.1).
proc reference_back {margin} {
    set target [expr {tan($margin * acos(-1) / 180)}]
    set low 0.01
    set high 0.99
    for {set step 0} {$step < 60} {incr step} {
        set z [expr {($low + $high) / 2}]
        set value [expr {2 * $z / sqrt(sqrt(1 + 4 * $z ** 4) - 2 * $z ** 2)}]
        if {$value < $target} { set low $z } else { set high $z }
    }
    expr {exp(-acos(-1) * $z / sqrt(1 - $z * $z))}
}

test ring_reference_45 {the reference swing-back at 45 deg is 0.233} -body {
    format %.3f [reference_back 45]
} -result 0.233

# With Rc shorted at ss, 125 C, VIN 3.3 V, 1 uA and 50 pF the margin falls
# near 42 deg; the swing-back of the ring bench lies within 25 % of the
# reference at the loop bench's margin.
test ring_reference_shorted {ring_ratio against the reference at the loop bench's margin, Rc shorted} -body {
    set handle [open cells/ldo.spice]
    set text [read $handle]
    close $handle
    if {![regsub -line {^XRC (\S+) (\S+) .*$} $text {Rshort \1 \2 1m} text]} { error "no XRC line" }
    set cell [makeFile $text ldo_shorted.spice]
    lassign [run_deck_on $cell benches/ldo_loop.sp ss 125 vdd 3.3 iload 1u cload 50p] status loop
    lassign [run_deck_on $cell benches/ldo_ring.sp ss 125 vdd 3.3 iload 1u cload 50p] status2 ring
    removeFile ldo_shorted.spice
    if {$status || $status2} { error "a bench failed: [string range $loop end-200 end] [string range $ring end-200 end]" }
    set margin [figure $loop pm_deg]
    set ratio [figure $ring ring_ratio]
    set reference [reference_back $margin]
    if {abs($ratio / $reference - 1) > 0.25} {
        error "ring_ratio $ratio against $reference at $margin deg"
    }
    format "%.1f deg %.3f %.3f" $margin $ratio $reference
} -match glob -result *

cleanupTests
