# ==============================================================================
# run.tcl  System co-simulation cases, corners and second calculation
# ==============================================================================

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set output [file join $root build cosim]
set deck   [file join $here system.sp]
cd $root
source [file join $root rimtune ngspice.tcl]

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

# corner name -> model section and temperature
set corner_table {
    tt      {tt  27}
    ss_cold {ss -40}
    ff_hot  {ff 125}
}

# Case name -> deck parameters. The step and the dip come at 3.2 ms, after
# clk_ok at every corner run, and each run stops once its figures are in.
set case_table {
    start_18  {vdd 1.8 tstop 3.2m}
    start_33  {vdd 3.3 tstop 3.2m}
    dead_420k {vdd 1.8 rm 420e3 tstop 5.6m}
    dead_600k {vdd 1.8 rm 600e3 tstop 5.6m}
    step      {vdd 1.8 load_step 1 tevent 3.2m tstop 3.8m}
    dip       {vdd 1.8 vin_dip 1 tevent 3.2m tstop 3.8m}
}

# VIN level of the dip at each corner. VOUT falls to about 0.75 V at each,
# between pg's 0.9 V and the reset's 0.6 V. 0.1 V lower resets the
# sequencer and 0.1 V higher keeps pg, because the LDO's start-up clamp
# turns its VOUT shunt on at these levels of VIN.
set dip_levels {tt 1.2 ss_cold 1.3 ff_hot 1.1}

# Growth of the crystal against the maximum step, with -stepcheck. The
# growth rate is taken from 200 us to 500 us after osc_en.
set step_sizes {30n 0.1u 0.2u 0.3u}
foreach size $step_sizes {
    dict set case_table tmax_$size [list vdd 1.8 tstop 0.8m tmax $size]
}

# Figures each case must print as numbers, and the value a check expects.
# A figure expected as - is reported when it is printed.
set case_figures {
    start_18  {t_vout_us {} t_osc_en_us {} im_kick_na {} growth_rate_per_s {} t_first_edge_us {}
               t_clk_ok_us {} clk_ok_rose 1 xin_amplitude_v {}}
    start_33  {t_vout_us {} t_osc_en_us {} im_kick_na {} growth_rate_per_s {} t_first_edge_us {}
               t_clk_ok_us {} clk_ok_rose 1 xin_amplitude_v {}}
    dead_420k {t_osc_en_us {} im_kick_na {} growth_rate_per_s {} clk_ok_rose {} t_clk_ok_us -
               xin_amplitude_v - fault_rose {} t_fault_us - dead_faulted - im_end_na {}}
    dead_600k {t_osc_en_us {} clk_ok_rose 0 t_fault_us {} fault_delay_cycles {} dead_faulted 1
               im_kick_na {} im_end_na {}}
    step      {t_clk_ok_us {} step_clk_ok_held 1 fosc_hz {} edges_counted {} edges_expected {}
               edges_held 1 vout_min_step_v {}}
    dip       {t_clk_ok_us {} vout_min_dip_v {} dip_rst_n_held 1 dip_ldo_reset_tripped {}
               dip_ldo_clamp_tripped {} dip_shunt_gate_max_v {} pg_loss_osc_en_held 1
               pg_loss_clk_ok_returned 1 pg_lost_us {} clk_ok_back_cycles {}}
    fault     {t_clk_ok_us {} pg_loss_osc_en_held 0 pg_loss_clk_ok_returned {}}
}
foreach size $step_sizes {
    dict set case_figures tmax_$size {im_kick_na {} growth_rate_per_s {}}
}

# The planted fault runs the dip case on the patched sequencer at tt.
set fault_patch [file join $root tests faults sequencer_drop_osc_en.patch]

set corners  tt
set cases    {start_18 start_33 dead_420k dead_600k step dip}
set jobs     2
set build    1
set fault    1
while {[llength $argv] > 0} {
    set argv [lassign $argv option]
    switch -- $option {
        -corners   { set argv [lassign $argv value]; set corners [split $value ,] }
        -cases     { set argv [lassign $argv value]; set cases [split $value ,] }
        -jobs      { set argv [lassign $argv jobs] }
        -nobuild   { set build 0 }
        -nofault   { set fault 0 }
        -stepcheck { lappend cases {*}[lmap size $step_sizes { string cat tmax_ $size }] }
        default {
            puts stderr "usage: tclsh cosim/run.tcl ?-corners tt,ss_cold,ff_hot? ?-cases NAMES?\
                ?-jobs N? ?-nobuild? ?-nofault? ?-stepcheck?"
            exit 1
        }
    }
}

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "run: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    fail "no model library at $library"
}
foreach tool {ngspice verilator patch} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set env(ROOT) $root
set env(OMP_NUM_THREADS) 1

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# one value of a .param line of the deck, which must stand there once
proc deck_parameter {text name} {
    set found [regexp -all -line -inline "^\\.param\\s.*\\m$name=(\\S+)" $text]
    if {[llength $found] != 2} {
        fail "system.sp sets $name [expr {[llength $found] / 2}] times, not once"
    }
    return [lindex $found 1]
}

set deck_text [read_text $deck]
foreach name {osc_count deglitch timeout} {
    set sequencer($name) [deck_parameter $deck_text $name]
}

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

# The library is built with the deck's own sequencer parameters.
proc build_library {source folder} {
    global env here sequencer
    set env(OSC_COUNT) $sequencer(osc_count)
    set env(DEGLITCH)  $sequencer(deglitch)
    set env(TIMEOUT)   $sequencer(timeout)
    if {[catch {exec bash [file join $here build.sh] $source $folder 2>@1} message]} {
        puts $message
        fail "the library of $source did not build"
    }
    puts [lindex [split [string trim $message] \n] end]
}

set main_library  [file join $output lib sequencer.so]
set fault_library [file join $output fault lib sequencer.so]
if {$build} {
    build_library [file join $root rtl sequencer.v] [file dirname $main_library]
}
if {$fault} {
    set copy [file join $output fault]
    file delete -force [file join $copy rtl]
    file mkdir [file join $copy rtl]
    file copy [file join $root rtl sequencer.v] [file join $copy rtl sequencer.v]
    if {[catch {exec patch -s -p1 -d $copy -i $fault_patch 2>@1} message]} {
        fail "the fault patch does not apply: $message"
    }
    if {$build} {
        build_library [file join $copy rtl sequencer.v] [file dirname $fault_library]
    }
}
foreach path [list $main_library {*}[expr {$fault ? [list $fault_library] : {}}]] {
    if {![file exists $path]} {
        fail "no library at $path, run without -nobuild"
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Run folder with the start-up file, the library and the deck. The models
# and the temperature go under the title line, the case values replace the
# deck's own .param lines.
proc write_run {name corner parameters library_path} {
    global output corner_table library deck_text
    lassign [dict get $corner_table $corner] section temperature
    set folder [file join $output $corner $name]
    file delete -force $folder
    ::rimtune::ngspice::spiceinit $folder
    file link -symbolic [file join $folder sequencer.so] $library_path

    set lines [split $deck_text \n]
    set text "[lindex $lines 0]\n.lib $library $section\n.temp $temperature\n"
    set body [string map [list {$ROOT/build/cosim/lib/sequencer.so} $library_path] \
        [join [lrange $lines 1 end] \n]]
    dict for {key value} $parameters {
        set count [regsub -all -line "^\\.param $key=\\S+\$" $body ".param $key=$value" body]
        if {$count != 1} {
            fail "system.sp has $count lines .param $key=, not one"
        }
    }
    append text $body
    return [write_text [file join $folder system.sp] $text]
}

# The Pierce bench and the LDO start-up bench at one corner, for the
# second calculation and the gain margin of the dead crystal.
proc write_bench {name corner source parameters cell} {
    global output corner_table library root
    lassign [dict get $corner_table $corner] section temperature
    set folder [file join $output $corner $name]
    file delete -force $folder
    ::rimtune::ngspice::spiceinit $folder
    set lines [split [read_text [file join $root $source]] \n]
    set text "[lindex $lines 0]\n.lib $library $section\n.temp $temperature\n"
    append text ".include [file join $root $cell]\n"
    append text "[join $parameters \n]\n"
    append text [join [lrange $lines 1 end] \n]
    return [write_text [file join $folder bench.sp] $text]
}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

# Runs the dict name -> deck, at most jobs at once, each in its deck's
# folder. Returns name -> {status text seconds}.
proc run_all {runs jobs} {
    global queue running results
    set queue   [dict keys $runs]
    set running 0
    set results {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set name  [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set path  [dict get $runs $name]
            set previous [pwd]
            cd [file dirname $path]
            set channel [open "|ngspice -b [list [file tail $path]] 2>@1" r]
            cd $previous
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect $name $channel [clock milliseconds]]
            set ::output_text($name) ""
            incr running
        }
        vwait running
    }
    return $results
}

proc collect {name channel begin} {
    global running results output_text
    append output_text($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    write_text [file join [file dirname [dict get $::runs $name]] ngspice.log] $output_text($name)
    dict set results $name [list $status $output_text($name) $seconds]
    incr running -1
}

# name = value lines of a log, and the failures that the log shows
proc figures_of {text} {
    set figures {}
    set problems {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+) = (.+?)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
        if {[regexp -nocase {failed!|^\s*error|timestep too small|aborted|no such vector|cannot} $line]} {
            lappend problems [string trim $line]
        }
    }
    return [list $figures $problems]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set runs {}
foreach corner $corners {
    if {![dict exists $corner_table $corner]} {
        fail "unknown corner $corner"
    }
    foreach name $cases {
        if {![dict exists $case_table $name]} {
            fail "unknown case $name"
        }
        set parameters [dict get $case_table $name]
        if {$name eq "dip"} {
            dict set parameters vdip [dict get $dip_levels $corner]
        }
        dict set runs $corner/$name [write_run $name $corner $parameters $main_library]
    }
    dict set runs $corner/pierce_osc [write_bench pierce_osc $corner benches/pierce_osc.sp \
        {} cells/pierce.spice]
}
dict set runs tt/ldo_startup [write_bench ldo_startup tt benches/ldo_startup.sp \
    {{.param vdd=1.8}} cells/ldo.spice]
if {$fault} {
    set parameters [dict get $case_table dip]
    dict set parameters vdip [dict get $dip_levels tt]
    dict set runs tt/fault [write_run fault tt $parameters $fault_library]
}

set begin [clock milliseconds]
set results [run_all $runs $jobs]
set total [expr {([clock milliseconds] - $begin) / 1000.0}]

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set failures {}
set figures_of_run {}
puts ""
puts [format "%-22s %-26s %-18s %-10s %s" run figure value expected check]
dict for {run path} $runs {
    lassign [dict get $results $run] status text seconds
    lassign [figures_of $text] figures problems
    dict set figures_of_run $run $figures
    lassign [split $run /] corner name
    if {$status ne "0"} {
        lappend failures "$run: ngspice exited with $status"
    }
    foreach problem $problems {
        lappend failures "$run: $problem"
    }
    if {[dict exists $case_figures $name]} {
        set wanted [dict get $case_figures $name]
    } elseif {$name eq "pierce_osc"} {
        set wanted {supply_na {} gain_margin {} startup_ms {} drive_nw {}}
    } else {
        set wanted {t_start_us {} peak_v {}}
    }
    foreach {key expected} $wanted {
        set value [expr {[dict exists $figures $key] ? [dict get $figures $key] : "missing"}]
        if {$expected eq "-"} {
            if {[::rimtune::ngspice::number $value]} {
                puts [format "%-22s %-26s %-18s" $run $key $value]
            }
            continue
        }
        if {![::rimtune::ngspice::number $value]} {
            set check "FAILED, not measured"
            lappend failures "$run: $key $value"
        } elseif {$expected eq ""} {
            set check ""
        } elseif {$value == $expected} {
            set check met
        } else {
            set check "NOT MET"
            lappend failures "$run: $key = $value, expected $expected"
        }
        puts [format "%-22s %-26s %-18s %-10s %s" $run $key $value $expected $check]
    }
    puts [format "%-22s %-26s %-18s" $run wall_clock_s $seconds]
}
puts [format "%-22s %-26s %-18s" all wall_clock_s $total]

# set-up of the first case run
set first [lindex [dict keys $runs] 0]
puts ""
foreach key {scale lm_scaled_h cm_scaled_ff istart_na loaded_hz loaded_scaled_hz
             scaled_shift_percent osc_count deglitch timeout fref_hz square_hyst_v tmax_s} {
    if {[dict exists $figures_of_run $first $key]} {
        puts [format "%-22s %-26s %s" $first $key [dict get $figures_of_run $first $key]]
    }
}

# ------------------------------------------------------------------------------
# Second calculation
# ------------------------------------------------------------------------------

# The start-up at tt and 1.8 V against the sum of its parts. The growth is
# the Pierce bench's startup_ms at tt and 1.2 V over the scale, which counts
# from the thermal current to 90 % of the final amplitude. osc_en comes
# DEGLITCH + 3 clk_ref cycles after pg, the count starts four cycles later
# and its OSC_COUNT + 2 cycles run at the scaled loaded frequency.
proc figure {run key} {
    global figures_of_run
    if {![dict exists $figures_of_run $run $key]} {
        return {}
    }
    set value [dict get $figures_of_run $run $key]
    return [expr {[::rimtune::ngspice::number $value] ? $value : {}}]
}

if {"tt" in $corners && "start_18" in $cases} {
    set t_clk_ok  [figure tt/start_18 t_clk_ok_us]
    set t_vout    [figure tt/start_18 t_vout_us]
    set t_pg      [figure tt/start_18 t_pg_us]
    set t_edge    [figure tt/start_18 t_first_edge_us]
    set t_osc_en  [figure tt/start_18 t_osc_en_us]
    set loaded    [figure tt/start_18 loaded_scaled_hz]
    set scale     [figure tt/start_18 scale]
    set fref      [figure tt/start_18 fref_hz]
    set startup   [figure tt/pierce_osc startup_ms]
    set t_bench   [figure tt/ldo_startup t_start_us]
    if {[lsearch -exact [list $t_clk_ok $t_vout $t_pg $t_edge $t_osc_en $loaded $scale $fref $startup] {}] >= 0} {
        lappend failures "second calculation: a part was not measured"
    } else {
        set period   [expr {1e6 / $fref}]
        set growth   [expr {1e3 * $startup / $scale}]
        set sequence [expr {($sequencer(deglitch) + 3 + 4) * $period}]
        set count    [expr {1e6 * ($sequencer(osc_count) + 2) / $loaded}]
        set sum      [expr {$t_vout + $growth + $sequence + $count}]
        puts ""
        puts "second calculation, tt, 27 C, VIN 1.8 V"
        puts [format "  %-52s %10.1f us" "LDO start, VIN ramp to VOUT in its 3 % window" $t_vout]
        if {$t_bench ne ""} {
            puts [format "  %-52s %10.1f us" "  the same from benches/ldo_startup.sp" $t_bench]
        }
        puts [format "  %-52s %10.1f us" "crystal growth, startup_ms at tt, 1.2 V / $scale" $growth]
        puts [format "  %-52s %10.1f us" "deglitch and OSC_START, [expr {$sequencer(deglitch) + 7}] clk_ref cycles" $sequence]
        puts [format "  %-52s %10.1f us" "count, $sequencer(osc_count) + 2 cycles at [format %.1f $loaded] Hz" $count]
        puts [format "  %-52s %10.1f us" "sum" $sum]
        puts [format "  %-52s %10.1f us" "t_clk_ok_us, co-simulation" $t_clk_ok]
        puts [format "  %-52s %10.3f" "ratio, co-simulation / sum" [expr {$t_clk_ok / $sum}]]
        puts [format "  %-52s %10.1f us" "pg to osc_en, co-simulation" [expr {$t_osc_en - $t_pg}]]
        puts [format "  %-52s %10.1f us" "osc_en to first squarer edge, co-simulation" [expr {$t_edge - $t_osc_en}]]
        puts [format "  %-52s %10.1f us" "first squarer edge to clk_ok, co-simulation" [expr {$t_clk_ok - $t_edge}]]
    }

    # The same sum with the growth taken from the enable's kick to the
    # squarer's threshold, at the bench's rate (gain_margin - 1) Rm / 2 Lm.
    # The final current is the bench's, from drive_nw, and the threshold
    # current is that over the bench's a_final.
    set margin [figure tt/pierce_osc gain_margin]
    set drive  [figure tt/pierce_osc drive_nw]
    set kick   [figure tt/start_18 im_kick_na]
    set hyst   [figure tt/start_18 square_hyst_v]
    set rm     [figure tt/start_18 rm_kohm]
    set lm     [figure tt/start_18 lm_scaled_h]
    regexp -line {^\.param a_final=(\S+)} [read_text [file join $root benches pierce_osc.sp]] -> a_final
    if {[info exists sum] && [lsearch -exact [list $margin $drive $kick $hyst $rm $lm] {}] < 0
        && [info exists a_final]} {
        set rate      [expr {($margin - 1) * 1e3 * $rm / (2 * $lm)}]
        set i_final   [expr {sqrt(2e-9 * $drive / (1e3 * $rm))}]
        set threshold [expr {$i_final * $hyst / $a_final}]
        set growth_kick [expr {max(0, 1e6 * log($threshold / (1e-9 * $kick)) / $rate)}]
        set sum_kick  [expr {$sum - $growth + $growth_kick}]
        puts [format "  %-52s %10.1f us" "growth from the kick, [format %.1f $kick] nA to [format %.1f [expr {1e9 * $threshold}]] nA at [format %.0f $rate] /s" $growth_kick]
        puts [format "  %-52s %10.1f us" "sum with that growth" $sum_kick]
        puts [format "  %-52s %10.3f" "ratio, co-simulation / sum with that growth" [expr {$t_clk_ok / $sum_kick}]]
    }
}

# gain margin of the dead crystals, the bench's -Re z over their Rm
foreach corner $corners {
    set margin [figure $corner/pierce_osc gain_margin]
    if {$margin eq ""} {
        continue
    }
    set line [format "gain margin at %s, 1.2 V: %.3f at 70 kOhm" $corner $margin]
    foreach name {dead_420k dead_600k} {
        if {$name in $cases} {
            set rm [dict get $case_table $name rm]
            append line [format ", %.3f at %g kOhm" [expr {$margin * 70e3 / $rm}] [expr {$rm / 1e3}]]
        }
    }
    puts $line
}

# growth rate against the maximum step, as a ratio to the smallest
foreach corner $corners {
    set reference [figure $corner/tmax_[lindex $step_sizes 0] growth_rate_per_s]
    if {$reference eq ""} {
        continue
    }
    puts ""
    puts [format "%-10s %-10s %18s %10s %14s" corner tmax growth_rate_per_s ratio wall_clock_s]
    foreach size $step_sizes {
        set rate [figure $corner/tmax_$size growth_rate_per_s]
        if {$rate eq ""} {
            continue
        }
        set seconds [lindex [dict get $results $corner/tmax_$size] 2]
        puts [format "%-10s %-10s %18.1f %10.4f %14.1f" $corner $size $rate [expr {$rate / $reference}] $seconds]
    }
}

puts ""
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts "FAILED $failure"
    }
    exit 1
}
puts "every figure measured and every check met"
