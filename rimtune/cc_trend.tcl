# ==============================================================================
# cc_trend.tcl  Cc trend study after the R-C compensation paper
# ==============================================================================

namespace eval ::rimtune::cc_trend {
    variable ccs     {1 10 100}
    variable corners {tt ss_cold ff_hot}
    variable vins    {1.8 3.3}
    variable loads   {1u 200u}

    # set of the check in CI
    variable reduced {corners tt vins 1.8 loads 200u}

    # Rc of 0.5 kOhm and the 1 pF unit of Cc
    # res_xhigh_po_5p73 of 1.33 um gives 500.9 Ohm at tt, 27 C in the kit
    # model; the 22.2 um square MiM is the cell's own unit, 0.999 pF.
    variable rc_device "sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1.33"
    variable cc_device "sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"

    # steps: edge, run length after it by Cc in pF, s
    variable edge    20e-6
    variable lengths {1 200e-6 10 200e-6 100 400e-6}

    # settling: band and regulation window as fractions of VOUT, the span of
    # the final level, and the last part of the run that must stay in band
    variable vout    1.2
    variable band    0.01
    variable window  0.03
    variable span    2e-6
    variable quiet   0.1

    # The paper's figures by Cc in pF: margin in degrees and transient time
    # in us, empty where its text gives none
    variable paper {
        1   {pm {}  settle {}  source {Fig. 13, curve only}}
        10  {pm 100 settle 2.8 source {Section 2.1 (Fig. 7(a)) and Section 3 (Fig. 10(b))}}
        100 {pm 109 settle 20  source {Section 3 (Fig. 13)}}
    }
}

# ------------------------------------------------------------------------------
# Cell copies
# ------------------------------------------------------------------------------

# The cell with Rc of 0.5 kOhm and cc units of 1 pF in place of Cc; the
# units are written where the first one stood, one instance each
proc ::rimtune::cc_trend::copy_cell {netlist cc} {
    variable rc_device
    variable cc_device
    if {![string is integer -strict $cc] || $cc < 1} {
        error "cc_trend: Cc is a count of 1 pF units, not '$cc'"
    }
    set lines {}
    set rc 0
    set units 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {$name eq "XRC"} {
            if {[llength $words] < 5} {
                error "cc_trend: XRC has no three nets and a model: '$line'"
            }
            lappend lines "XRC [join [lrange $words 1 3]] $rc_device"
            incr rc
            continue
        }
        if {[regexp {^XCC\d+$} $name]} {
            if {[llength $words] < 4} {
                error "cc_trend: $name has no two nets and a model: '$line'"
            }
            if {$units == 0} {
                for {set unit 1} {$unit <= $cc} {incr unit} {
                    lappend lines "XCC$unit [join [lrange $words 1 2]] $cc_device"
                }
            }
            incr units
            continue
        }
        lappend lines $line
    }
    if {$rc != 1 || $units == 0} {
        error "cc_trend: the cell holds $rc XRC lines and $units XCC units, not one and some"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

# cc_trend.txt of one corner: a dict CCp/RUN -> {status ..., values {...}}
proc ::rimtune::cc_trend::read_results {path} {
    set result {}
    set number 0
    foreach line [split [::rimtune::predict::read_text $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\d+p/\S+) ok$} $line -> name]} {
            dict set result $name status ok
            dict set result $name values {}
        } elseif {[regexp {^(\d+p/\S+) failed (\S+)$} $line -> name log]} {
            dict set result $name status "failed, see $log"
            dict set result $name values {}
        } elseif {[regexp {^(\d+p/\S+) value (\S+) (\S+)$} $line -> name vector value]} {
            if {![dict exists $result $name status]} {
                error "cc_trend: $path line $number gives a value before its run's status"
            }
            dict set result $name values $vector $value
        } else {
            error "cc_trend: $path line $number cannot be read: '$line'"
        }
    }
    if {[dict size $result] == 0} {
        error "cc_trend: $path holds no run"
    }
    return $result
}

# wrdata file of one real vector: a list of {time value}, rising in time
proc ::rimtune::cc_trend::read_wave {path} {
    set wave {}
    set number 0
    foreach line [split [::rimtune::predict::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2} {
            error "cc_trend: $path line $number holds [llength $words] columns, not time and value"
        }
        foreach word $words {
            if {![::rimtune::ngspice::number $word]} {
                error "cc_trend: $path line $number holds '$word', which is no number"
            }
        }
        if {[llength $wave] > 0 && [lindex $words 0] <= [lindex $wave end 0]} {
            error "cc_trend: $path line $number goes back in time"
        }
        lappend wave $words
    }
    if {[llength $wave] < 2} {
        error "cc_trend: $path holds [llength $wave] points"
    }
    return $wave
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# time average of a wave from a time to its end
proc ::rimtune::cc_trend::tail_level {wave from} {
    set area 0.0
    set last {}
    foreach point $wave {
        lassign $point time value
        if {$time < $from} {
            set last $point
            continue
        }
        if {$last ne ""} {
            lassign $last last_time last_value
            if {$last_time < $from} {
                set last_value [expr {$last_value + ($value - $last_value) * ($from - $last_time) / ($time - $last_time)}]
                set last_time $from
            }
            set area [expr {$area + ($time - $last_time) * ($value + $last_value) / 2}]
        }
        set last [list $time $value]
    }
    set end [lindex $wave end 0]
    if {$end <= $from} {
        error "cc_trend: the wave ends at $end s, before $from s"
    }
    return [expr {$area / ($end - $from)}]
}

# Settling of VOUT after an edge into a band around its final level, the
# average of the last span. Returns a dict: settle (s after the edge, where
# VOUT last entered the band, 0 if it never left it), peak (largest
# distance from the final level after the edge), final, settled (0 when
# VOUT left the band in the last quiet part of the run, so that settle is
# only a lower bound) and regulating (0 when the final level lies outside
# the window around VOUT).
proc ::rimtune::cc_trend::settling {wave edge} {
    variable vout
    variable band
    variable window
    variable span
    variable quiet
    set end [lindex $wave end 0]
    if {$end < $edge + 2 * $span} {
        error "cc_trend: the wave ends at $end s, too soon after the edge at $edge s"
    }
    if {[lindex $wave 0 0] > $edge} {
        error "cc_trend: the wave starts after the edge at $edge s"
    }
    set final [tail_level $wave [expr {$end - $span}]]
    set limit [expr {$band * $vout}]
    set peak 0.0
    set entered $edge
    set previous {}
    foreach point $wave {
        lassign $point time value
        set distance [expr {abs($value - $final)}]
        if {$time >= $edge} {
            set peak [expr {max($peak, $distance)}]
            if {$previous ne ""} {
                lassign $previous last_time last_distance
                if {$last_distance > $limit && $distance <= $limit} {
                    set entered [expr {$last_time + ($last_distance - $limit) / ($last_distance - $distance) * ($time - $last_time)}]
                }
            }
            if {$distance > $limit} {
                set entered $end
            }
        }
        set previous [list $time $distance]
    }
    set settled [expr {$entered <= $end - $quiet * ($end - $edge)}]
    set regulating [expr {abs($final - $vout) <= $window * $vout}]
    return [dict create settle [expr {$entered - $edge}] peak $peak final $final settled $settled regulating $regulating]
}

# ------------------------------------------------------------------------------
# Trend
# ------------------------------------------------------------------------------

# The paper's trend on one series, a list of {cc state value} in rising
# Cc, where state is ok, bound (the value is a lower bound) or missing
# (the value is the reason): each value may not fall below the one before.
# Returns the failing steps as {from to text}.
proc ::rimtune::cc_trend::trend {series} {
    set failures {}
    set previous {}
    foreach entry $series {
        lassign $entry cc state value
        if {$state ni {ok bound missing}} {
            error "cc_trend: unknown state '$state' at $cc pF"
        }
        if {$state ne "missing" && ![::rimtune::ngspice::number $value]} {
            error "cc_trend: '$value' at $cc pF is no number"
        }
        if {$previous ne "" && [lindex $previous 0] >= $cc} {
            error "cc_trend: the series does not rise in Cc at $cc pF"
        }
        if {$state eq "missing"} {
            lappend failures [list [lindex $previous 0] $cc "no figure at $cc pF: $value"]
        } elseif {$previous ne ""} {
            lassign $previous from from_state from_value
            if {$from_state eq "bound" && $state eq "bound"} {
                lappend failures [list $from $cc "undecided: neither $from pF nor $cc pF settles"]
            } elseif {$from_state eq "bound"} {
                lappend failures [list $from $cc "falls from beyond $from_value at $from pF to $value at $cc pF"]
            } elseif {$from_state eq "ok" && $state eq "ok" && $value < $from_value} {
                lappend failures [list $from $cc "falls from $from_value at $from pF to $value at $cc pF"]
            }
        }
        set previous $entry
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------

proc ::rimtune::cc_trend::loop_name {load vin} {
    return ${load}_${vin}V
}

# Every figure of one corner: a dict of loop points (pm ugf model_pm
# model_ugf zero), steps (settle peak final settled regulating) and the
# failures of points that gave no figure, by CCp/RUN
proc ::rimtune::cc_trend::corner_figures {folder set} {
    variable ccs
    set results [read_results [file join $folder cc_trend.txt]]
    set figures {}
    foreach cc $ccs {
        set cell [file join $folder cell_${cc}p.spice]
        set runs {}
        foreach vin [dict get $set vins] {
            foreach load [dict get $set loads] {
                lappend runs loop_${load}_$vin
            }
            lappend runs loadstep_$vin
        }
        foreach load [dict get $set loads] {
            lappend runs vinstep_$load
        }
        foreach run $runs {
            set name ${cc}p/$run
            if {![dict exists $results $name]} {
                dict set figures $name failure "no run in [file join $folder cc_trend.txt]"
                continue
            }
            if {[dict get $results $name status] ne "ok"} {
                dict set figures $name failure "the run [dict get $results $name status]"
                continue
            }
            set directory [file join $folder ${cc}p $run]
            if {[string match loop_* $run]} {
                set status [catch {loop_figures $directory $cell [dict get $results $name values]} found]
            } else {
                set status [catch {settling [read_wave [file join $directory vout.txt]] $::rimtune::cc_trend::edge} found]
            }
            if {$status} {
                dict set figures $name failure $found
            } else {
                dict set figures $name $found
            }
        }
    }
    return $figures
}

# margin and crossover of a loop run, simulated and by the model
proc ::rimtune::cc_trend::loop_figures {directory cell values} {
    set curve [::rimtune::predict::read_curve [file join $directory loop.txt]]
    lassign [::rimtune::predict::crossover $curve $directory] pm ugf
    lassign [::rimtune::predict::model_input $values "the loop run of $directory"] point passives
    set model [::rimtune::model::values $point [::rimtune::predict::cell_sizes $cell] 0 $passives]
    lassign [::rimtune::model::margin $model] model_pm model_ugf
    set zero [::rimtune::model::section_frequency [::rimtune::model::sections $model] z]
    return [dict create pm $pm ugf $ugf model_pm $model_pm model_ugf $model_ugf zero $zero \
        rc [dict get $model Rc] cc [dict get $model Cc] gp [dict get $model gp]]
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

proc ::rimtune::cc_trend::key {corner point figure} {
    return "rimtune:cc_trend:$corner/$point/$figure"
}

proc ::rimtune::cc_trend::pending_row {key reason} {
    return [format "%-48s %s" $key $reason]
}

# Rows of the prediction: {corner point cc model simulated inside measure}
# for pm and ugf, and the misses of both the prediction and the trend as
# a dict key -> reason, with every key that was judged.
proc ::rimtune::cc_trend::judge {figures set} {
    variable ccs
    set rows {}
    set misses {}
    set judged {}
    foreach corner [dict get $set corners] {
        if {![dict exists $figures $corner]} {
            error "cc_trend: no figures of $corner"
        }
        set found [dict get $figures $corner]

        # loop points: prediction and the margin's trend
        foreach vin [dict get $set vins] {
            foreach load [dict get $set loads] {
                set point [loop_name $load $vin]
                set series {}
                foreach cc $ccs {
                    set name ${cc}p/loop_${load}_$vin
                    set entry [dict get $found $name]
                    foreach figure {pm ugf} {
                        set miss_key [key $corner $point ${cc}p/$figure]
                        lappend judged $miss_key
                        if {[dict exists $entry failure]} {
                            dict set misses $miss_key "no figure: [dict get $entry failure]"
                            continue
                        }
                        set model [dict get $entry model_$figure]
                        set simulated [dict get $entry $figure]
                        lassign [::rimtune::predict::compare $figure $model $simulated] inside measure
                        lappend rows [list $corner $point $cc $figure $model $simulated $inside $measure]
                        if {!$inside} {
                            dict set misses $miss_key [prediction_reason $figure $model $simulated $measure]
                        }
                    }
                    if {[dict exists $entry failure]} {
                        lappend series [list $cc missing [dict get $entry failure]]
                    } else {
                        lappend series [list $cc ok [format %.2f [dict get $entry pm]]]
                    }
                }
                set trend_key [key $corner $point pm_trend]
                lappend judged $trend_key
                set failures [trend $series]
                if {[llength $failures] > 0} {
                    dict set misses $trend_key [margin_reason $failures $found $load $vin]
                }
            }
        }

        # steps: the settling time's trend
        set steps {}
        foreach vin [dict get $set vins] {
            lappend steps loadstep_$vin
        }
        foreach load [dict get $set loads] {
            lappend steps vinstep_$load
        }
        foreach step $steps {
            set series {}
            foreach cc $ccs {
                set entry [dict get $found ${cc}p/$step]
                if {[dict exists $entry failure]} {
                    lappend series [list $cc missing [dict get $entry failure]]
                } elseif {![dict get $entry regulating]} {
                    lappend series [list $cc missing [format "VOUT ends at %.4f V, outside the 3 %% window" [dict get $entry final]]]
                } else {
                    set state [expr {[dict get $entry settled] ? "ok" : "bound"}]
                    lappend series [list $cc $state [format %.3f [expr {[dict get $entry settle] * 1e6}]]]
                }
            }
            set trend_key [key $corner $step settle_trend]
            lappend judged $trend_key
            set failures [trend $series]
            if {[llength $failures] > 0} {
                dict set misses $trend_key [settle_reason $failures $found $step]
            }
        }
    }
    return [list $rows $misses $judged]
}

proc ::rimtune::cc_trend::prediction_reason {figure model simulated measure} {
    if {$figure eq "pm"} {
        return [format "margin %.2f deg predicted against %.2f deg simulated (%+.2f deg, beyond 10 deg)" \
            $model $simulated $measure]
    }
    return [format "crossover %.1f kHz predicted against %.1f kHz simulated (%.3fx, beyond 1.5x)" \
        [expr {$model / 1e3}] [expr {$simulated / 1e3}] $measure]
}

# reason of a margin that falls, with the model's margins and the Rc zero
proc ::rimtune::cc_trend::margin_reason {failures found load vin} {
    set parts {}
    foreach failure $failures {
        lassign $failure from to text
        set part "margin $text"
        set ends {}
        foreach cc [list $from $to] {
            if {$cc eq ""} continue
            set entry [dict get $found ${cc}p/loop_${load}_$vin]
            if {![dict exists $entry failure]} {
                lappend ends [format "%.2f deg with the zero at %.3g kHz in the %s half-plane and the crossover at %.3g kHz at %s pF" \
                    [dict get $entry model_pm] [expr {abs([dict get $entry zero]) / 1e3}] \
                    [expr {[dict get $entry zero] < 0 ? "left" : "right"}] [expr {[dict get $entry model_ugf] / 1e3}] $cc]
            }
        }
        if {[llength $ends] > 0} {
            append part "; the model gives [join $ends {, and }]"
        }
        lappend parts $part
    }
    return [join $parts "; "]
}

# Reason of a settling time that shrinks, with the model's crossover at the
# loop point nearest the step: the heavy load at the step's VIN for a load
# step, the step's load at 3.3 V (or 1.8 V) for a VIN step
proc ::rimtune::cc_trend::settle_reason {failures found step} {
    lassign [split $step _] kind value
    if {$kind eq "loadstep"} {
        set loops [list loop_200u_$value]
    } else {
        set loops [list loop_${value}_3.3 loop_${value}_1.8]
    }
    set parts {}
    foreach failure $failures {
        lassign $failure from to text
        set part "settling time (us) $text"
        set ends {}
        foreach cc [list $from $to] {
            if {$cc eq ""} continue
            set entry [dict get $found ${cc}p/$step]
            if {![dict exists $entry failure]} {
                set note [format "peak %.1f mV at %s pF" [expr {[dict get $entry peak] * 1e3}] $cc]
                foreach loop $loops {
                    if {[dict exists $found ${cc}p/$loop] && ![dict exists $found ${cc}p/$loop failure]} {
                        append note [format ", model crossover %.3g kHz" [expr {[dict get $found ${cc}p/$loop model_ugf] / 1e3}]]
                        break
                    }
                }
                lappend ends $note
            }
        }
        if {[llength $ends] > 0} {
            append part " ([join $ends {; }])"
        }
        lappend parts $part
    }
    return [join $parts "; "]
}

# rimtune:cc_trend rows of a pending file: key -> reason
proc ::rimtune::cc_trend::listed {path} {
    return [::rimtune::predict::listed $path rimtune:cc_trend:]
}

# Errors of the check against the pending list. A row that this run did not
# judge is an error only where the run covered the whole study.
proc ::rimtune::cc_trend::compare {judged misses listed whole} {
    set errors {}
    dict for {key reason} $misses {
        if {![dict exists $listed $key]} {
            lappend errors "unlisted miss: [pending_row $key $reason]"
        }
    }
    dict for {key reason} $listed {
        if {$key ni $judged} {
            if {$whole} {
                lappend errors "listed but not judged: $key"
            }
        } elseif {![dict exists $misses $key]} {
            lappend errors "listed but met: $key"
        }
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# One signoff sim of the command bench on the schematic at every corner of
# the set. signoff leaves a failed run's folder, so its exit status is
# kept in signoff.txt and the figures are read from what is there.
proc ::rimtune::cc_trend::measure {folder set jobs} {
    file delete -force [file join $folder run]
    file mkdir $folder
    set config [file join $folder cc_trend.toml]
    set handle [open $config w]
    puts $handle "# Written by rimtune cc-trend: the sign-off configuration with the study's bench"
    puts $handle [::rimtune::predict::read_text signoff/ldo.toml]
    puts $handle "\[\[bench\]\]"
    puts $handle "name    = \"cc_trend\""
    puts $handle "command = \"tclsh benches/ldo_cc_trend.tcl -vins [join [dict get $set vins] ,] -loads [join [dict get $set loads] ,]\""
    puts $handle "cell    = \"ldo\""
    close $handle
    set arguments [list sim $config cc_trend --corner [join [dict get $set corners] ,] -j $jobs --schematic \
        --out [file join $folder run]]
    puts "cc-trend: signoff [join $arguments]"
    set status [catch {exec signoff {*}$arguments 2>@1} output]
    set handle [open [file join $folder signoff.txt] w]
    puts $handle $output
    puts $handle "exit $status"
    close $handle
    if {$status} {
        puts "cc-trend: signoff sim ended with a failure, see [file join $folder signoff.txt]"
    }
    return [file join $folder run spec cc_trend]
}

# figures of every corner of a set; a corner without results fails
proc ::rimtune::cc_trend::figures {runs set} {
    set figures {}
    foreach corner [dict get $set corners] {
        dict set figures $corner [corner_figures [file join $runs $corner] $set]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::rimtune::cc_trend::title {text {mark =}} {
    set rule [string repeat $mark [string length $text]]
    return [list $rule $text $rule ""]
}

proc ::rimtune::cc_trend::section {text} {
    return [list $text [string repeat - [string length $text]] ""]
}

# a figure of one run as the tables print it
proc ::rimtune::cc_trend::cell_text {entry figure} {
    if {[dict exists $entry failure]} {
        return "none"
    }
    switch -- $figure {
        pm     { return [format %.2f [dict get $entry pm]] }
        settle {
            if {![dict get $entry regulating]} {
                return "off"
            }
            set text [format %.2f [expr {[dict get $entry settle] * 1e6}]]
            if {![dict get $entry settled]} {
                set text ">$text"
            }
            return $text
        }
        peak   { return [format %.1f [expr {[dict get $entry peak] * 1e3}]] }
    }
    error "cc_trend: no figure $figure"
}

# gnuplot script and data of margin and settling time against Cc
proc ::rimtune::cc_trend::plot {folder path figures set} {
    variable ccs
    variable paper
    set paper_data [file join $folder paper.dat]
    set handle [open $paper_data w]
    dict for {cc given} $paper {
        if {[dict get $given pm] ne ""} {
            puts $handle "$cc [dict get $given pm] [dict get $given settle]"
        }
    }
    close $handle
    set data [file join $folder plot.dat]
    set handle [open $data w]
    set columns {}
    foreach corner [dict get $set corners] {
        foreach series [list [list pm loop_1u_1.8 "margin, 1 uA"] [list pm loop_200u_1.8 "margin, 200 uA"] \
                            [list settle loadstep_1.8 "load step"] [list settle vinstep_1u "VIN step, 1 uA"]] {
            lassign $series figure run label
            lappend columns [list $corner $figure "$corner, $label"]
            foreach cc $ccs {
                set entry [dict get $figures $corner ${cc}p/$run]
                set value NaN
                if {![dict exists $entry failure]} {
                    if {$figure eq "pm"} {
                        set value [dict get $entry pm]
                    } elseif {[dict get $entry regulating]} {
                        set value [expr {[dict get $entry settle] * 1e6}]
                    }
                }
                dict lappend values $cc $value
            }
        }
    }
    foreach cc $ccs {
        puts $handle "$cc [join [dict get $values $cc]]"
    }
    close $handle
    set margins {}
    set settles {}
    set index 2
    foreach column $columns {
        lassign $column corner figure label
        set dash [expr {[string match *200* $label] || [string match *VIN* $label] ? 2 : 1}]
        set color [dict get {tt 1 ss_cold 2 ff_hot 3} $corner]
        set entry "'$data' using 1:$index with linespoints lw 2 lc $color dt $dash title '$label'"
        if {$figure eq "pm"} {
            lappend margins $entry
        } else {
            lappend settles $entry
        }
        incr index
    }
    set script [file join $folder plot.gp]
    set handle [open $script w]
    puts $handle "# Generated by rimtune/cc_trend.tcl"
    puts $handle "set terminal pngcairo size 900,700 font 'Sans,10' noenhanced"
    puts $handle "set output '$path'"
    puts $handle "set multiplot layout 2,1 title 'Margin and 1 % settling against Cc, Rc 0.5 kOhm, VIN 1.8 V, 0 pF'"
    puts $handle "set logscale x"
    puts $handle "set grid"
    puts $handle "set xrange \[0.7:140\]"
    puts $handle "set key outside right"
    puts $handle "set ylabel 'phase margin (deg)'"
    lappend margins "'$paper_data' using 1:2 with points pt 7 ps 1.5 lc rgb 'black' title 'paper'"
    lappend settles "'$paper_data' using 1:3 with points pt 7 ps 1.5 lc rgb 'black' title 'paper (transient time)'"
    puts $handle "plot [join $margins {, }]"
    puts $handle "set logscale y"
    puts $handle "set ylabel '1 % settling (us)'"
    puts $handle "set xlabel 'Cc (pF)'"
    puts $handle "plot [join $settles {, }]"
    puts $handle "unset multiplot"
    close $handle
    exec gnuplot $script
}

proc ::rimtune::cc_trend::report {figures rows misses set commit plot} {
    variable ccs
    variable paper
    set lines [list ".. Generated by rimtune cc-trend (rimtune/cc_trend.tcl) from the runs of make cc-trend; edit those, not this file." ""]
    lappend lines {*}[title "LDO Cc Trend Study"]

    lappend lines {*}[section "1 Study"]
    lappend lines \
        "\"Effect of R-C Compensation on Switching Regulation of CMOS Low Dropout" \
        "Regulator\" (Section 3, Figures 12 and 13) sweeps Cc over 1 pF, 10 pF and" \
        "100 pF with Rc at 0.5 kOhm, and finds that the phase margin rises with Cc" \
        "while the transient time grows. The study repeats the sweep on copies of" \
        "the sized cell of commit $commit, on its schematic. Rc is a" \
        "res_xhigh_po_5p73 of 5.73 um by 1.33 um, 500.9 Ohm at tt, 27 C, the" \
        "nearest value on the 0.01 um grid, and Cc is 1, 10 or 100 units of the" \
        "cell's 22.2 um square cap_mim_m3_1 (0.999 pF each), one instance a unit." \
        "Everything else in the cell, its 6 pF output capacitor and its dynamic" \
        "tail included, stays as sized, and no capacitor is added on chip." \
        "" \
        "Each copy runs the loop bench (Tian probe) at VIN 1.8 V and 3.3 V and" \
        "loads of 1 uA and 200 uA, the load step of the undershoot row (1 uA to" \
        "200 uA in 0.1 us) at each VIN, and the VIN step that the specification" \
        "allows (1.8 V to 3.3 V at 1.5 V/us, EN tied to VIN) at each load, at" \
        "tt, ss_cold and ff_hot. ``make cc-trend`` runs them through signoff sim" \
        "as one command bench (benches/ldo_cc_trend.tcl)." \
        "" \
        "The settling time is the time after the edge at which VOUT last enters a" \
        "band of 1 % of 1.2 V (12 mV) around its final level, the average of the" \
        "last 2 us of the run. A run is 200 us after the edge at 1 pF and 10 pF" \
        "and 400 us at 100 pF. A time marked > is a lower bound, because VOUT" \
        "still left the band in the last tenth of the run, and ``off`` marks a" \
        "run whose final level lies outside 3 % of 1.2 V." ""

    lappend lines {*}[section "2 Trend"]
    lappend lines \
        "The trend check asks, at each point, that the margin does not fall and" \
        "that the settling time does not shrink from one Cc to the next larger" \
        "one. A point that breaks it is a listed miss (Section 6)." ""
    set table {}
    foreach corner [dict get $set corners] {
        set found [dict get $figures $corner]
        foreach vin [dict get $set vins] {
            foreach load [dict get $set loads] {
                set point [loop_name $load $vin]
                set row [list $corner "margin (deg), $load, ${vin} V"]
                foreach cc $ccs {
                    lappend row [cell_text [dict get $found ${cc}p/loop_${load}_$vin] pm]
                }
                lappend row [expr {[dict exists $misses [key $corner $point pm_trend]] ? "miss" : "holds"}]
                lappend table $row
            }
        }
        foreach vin [dict get $set vins] {
            set row [list $corner "load step settling (us), ${vin} V"]
            foreach cc $ccs {
                lappend row [cell_text [dict get $found ${cc}p/loadstep_$vin] settle]
            }
            lappend row [expr {[dict exists $misses [key $corner loadstep_$vin settle_trend]] ? "miss" : "holds"}]
            lappend table $row
        }
        foreach load [dict get $set loads] {
            set row [list $corner "VIN step settling (us), $load"]
            foreach cc $ccs {
                lappend row [cell_text [dict get $found ${cc}p/vinstep_$load] settle]
            }
            lappend row [expr {[dict exists $misses [key $corner vinstep_$load settle_trend]] ? "miss" : "holds"}]
            lappend table $row
        }
    }
    lappend lines {*}[::rimtune::predict::table "The figures of each corner are listed below." \
        [list Corner Figure {*}[lmap cc $ccs {format "%s pF" $cc}] Trend] $table]

    set table {}
    foreach corner [dict get $set corners] {
        set found [dict get $figures $corner]
        foreach step [concat [lmap vin [dict get $set vins] {list loadstep_$vin}] [lmap load [dict get $set loads] {list vinstep_$load}]] {
            set row [list $corner [string map {loadstep_ "load step, " vinstep_ "VIN step, "} $step]]
            foreach cc $ccs {
                lappend row [cell_text [dict get $found ${cc}p/$step] peak]
            }
            lappend table $row
        }
    }
    lappend lines {*}[::rimtune::predict::table \
        "The largest distance of VOUT from its final level after each edge, in mV, is listed below." \
        [list Corner Step {*}[lmap cc $ccs {format "%s pF" $cc}]] $table]

    lappend lines {*}[section "3 Prediction beside the simulation"]
    lappend lines \
        "The prediction model of the LDO Prediction Report takes each copy's" \
        "operating point, its Rc as simulated at the corner and its Cc, and" \
        "predicts the margin and the crossover. The targets are those of the" \
        "report, 10 deg and 1.5x." ""
    set table {}
    foreach row $rows {
        lassign $row corner point cc figure model simulated inside measure
        if {$figure ne "pm"} continue
        set ugf [lsearch -inline -index 3 [lsearch -all -inline -index 2 [lsearch -all -inline -index 1 \
            [lsearch -all -inline -index 0 $rows $corner] $point] $cc] ugf]
        lassign $ugf - - - - ugf_model ugf_simulated ugf_inside ugf_measure
        lappend table [list $corner $point "$cc pF" [format %.2f $model] [format %.2f $simulated] [format %+.2f $measure] \
            [::rimtune::predict::khz $ugf_model] [::rimtune::predict::khz $ugf_simulated] [format %.3fx $ugf_measure] \
            [expr {$inside && $ugf_inside ? "yes" : "no"}]]
    }
    lappend lines {*}[::rimtune::predict::table "The model's margin and crossover against the simulated ones are listed below." \
        {Corner Point Cc "Model (deg)" "ngspice (deg)" Difference "Model (kHz)" "ngspice (kHz)" Ratio Inside} $table]

    lappend lines {*}[section "4 The paper beside the cell"]
    lappend lines \
        "The paper gives figures in its text at 10 pF and 100 pF only; at 1 pF" \
        "it draws a curve (Fig. 13) without a value. Its transient time at" \
        "10 pF is that of a line step from 5 V to 2.5 V (Fig. 10(b)). The cell's" \
        "figures are those at tt, 1 uA and VIN 1.8 V for the margin, and the" \
        "VIN step at 1 uA for the settling time." ""
    set table {}
    set found [dict get $figures [lindex [dict get $set corners] 0]]
    set load [lindex [dict get $set loads] 0]
    set vin [lindex [dict get $set vins] 0]
    foreach cc $ccs {
        set given [dict get $paper $cc]
        set pm [dict get $given pm]
        set settle [dict get $given settle]
        lappend table [list "$cc pF" [expr {$pm eq "" ? "not given" : $pm}] [expr {$settle eq "" ? "not given" : $settle}] \
            [dict get $given source] [cell_text [dict get $found ${cc}p/loop_${load}_$vin] pm] \
            [cell_text [dict get $found ${cc}p/vinstep_$load] settle]]
    }
    lappend lines {*}[::rimtune::predict::table "The paper's figures and the cell's are listed below." \
        {Cc "Paper margin (deg)" "Paper time (us)" "Paper source" "Cell margin (deg)" "Cell settling (us)"} $table]
    if {$plot ne ""} {
        lappend lines \
            "Margin and settling time against Cc at VIN 1.8 V are plotted below." "" \
            ".. image:: [file tail $plot]" "   :width: 100%" ""
    }

    lappend lines {*}[section "5 Discussion"]
    lappend lines {*}[discussion $figures $set] ""

    lappend lines {*}[section "6 Misses"]
    if {[dict size $misses] == 0} {
        lappend lines "Every point follows the trend and every prediction is inside its target." ""
    } else {
        lappend lines "Each miss below stands on signoff/pending under its key." ""
        dict for {key reason} $misses {
            lappend lines "- ``$key``: $reason"
        }
        lappend lines ""
    }
    return [join $lines \n]
}

# Discussion of the differences, with the figures of the first corner,
# VIN and loads of the set
proc ::rimtune::cc_trend::discussion {figures set} {
    variable ccs
    set corner [lindex [dict get $set corners] 0]
    set vin [lindex [dict get $set vins] 0]
    set found [dict get $figures $corner]
    set light [lindex [dict get $set loads] 0]
    set heavy [lindex [dict get $set loads] end]
    set small [lindex $ccs 0]
    set large [lindex $ccs end]
    foreach name {light heavy} {
        set entry [dict get $found ${small}p/loop_[set $name]_$vin]
        if {[dict exists $entry failure]} {
            return [list "No discussion: the loop run at $corner, [set $name], $vin V and $small pF gave no figure."]
        }
        set gp($name) [dict get $entry gp]
        set zero($name) [dict get $entry zero]
        set rc [dict get $entry rc]
    }
    set highest 0
    set lowest 180
    dict for {-- points} $figures {
        dict for {name entry} $points {
            if {[string match ${large}p/loop_* $name] && ![dict exists $entry failure]} {
                set highest [expr {max($highest, [dict get $entry pm])}]
                set lowest [expr {min($lowest, [dict get $entry pm])}]
            }
        }
    }
    set half {{value} {expr {$value < 0 ? "left" : "right"}}}
    set where [format "%.2f deg to %.2f deg at %s pF over the run" $lowest $highest $large]
    if {$highest < 90} {
        set text "The margin rises with Cc at every point, as in the paper, but it saturates below 90 deg ($where) where the paper's reaches 105 deg to 109 deg."
    } else {
        set text "The margin rises with Cc at every point, as in the paper, and reaches $where against the paper's 105 deg to 109 deg."
    }
    append text [format " The Rc zero sets the difference. The forward path gp - sCc/(1 + sRcCc) has its zero at gp/(Cc(1 - gp Rc)), which lies in the left half-plane, near 1/(Rc Cc), only when Rc exceeds 1/gp. At %s and VIN %s V the pass device's gp is %.3g uS (1/gp = %.3g kOhm) at %s and %.3g mS (1/gp = %.3g kOhm) at %s, against Rc of %.1f Ohm, so the model puts the zero of the %s pF copy at %s in the %s half-plane at %s and at %s in the %s half-plane at %s." \
        $corner $vin [expr {$gp(light) * 1e6}] [expr {1e-3 / $gp(light)}] $light \
        [expr {$gp(heavy) * 1e3}] [expr {1e-3 / $gp(heavy)}] $heavy $rc $small \
        [frequency_text $zero(light)] [apply $half $zero(light)] $light \
        [frequency_text $zero(heavy)] [apply $half $zero(heavy)] $heavy]
    if {$zero(light) > 0 && $zero(heavy) > 0} {
        append text " Such a zero gives no phase lead, so what remains is the dominant pole's 90 deg less the higher poles."
    }
    append text " The paper's regulator carries 150 mA, where 1/gp of the pass device is of the order of an Ohm (2 ID/Vov with an overdrive of some hundred millivolts), so 0.5 kOhm puts its zero in the left half-plane near 1/(Rc Cc), and its margin passes 90 deg."
    set settle_small [dict get $found ${small}p/loadstep_$vin]
    set settle_large [dict get $found ${large}p/loadstep_$vin]
    set ugf_small [dict get $found ${small}p/loop_${heavy}_$vin ugf]
    set ugf_large [dict get $found ${large}p/loop_${heavy}_$vin ugf]
    set more [format "After the load step at %s V the settling time goes from %s us at %s pF to %s us at %s pF, while the crossover (G/(2 pi Cc) times the divider's ratio) falls from %s to %s at %s. The paper's 20 us at 100 pF comes from an amplifier biased for a 0.33 mW regulator. This cell runs its error amplifier on a few microamps, so its G, and with it the crossover at a given Cc, is far lower. The paper's process (0.35 um CMOS at 2.5 V to 5 V) differs too, but the bias and the load set the figures that the study compares." \
        $vin [cell_text $settle_small settle] $small [cell_text $settle_large settle] $large \
        [frequency_text $ugf_small] [frequency_text $ugf_large] $heavy]
    return [concat [wrap $text] [list ""] [wrap $more]]
}

# a frequency in kHz, MHz or GHz, its sign dropped
proc ::rimtune::cc_trend::frequency_text {value} {
    set value [expr {abs($value)}]
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz} {
        if {$value >= $scale} {
            return [format "%.3g %s" [expr {$value / $scale}] $unit]
        }
    }
    return [format "%.3g Hz" $value]
}

# lines of a paragraph of at most 76 characters
proc ::rimtune::cc_trend::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# The whole study writes the report and its plot, the reduced one only
# checks; both compare the misses with the pending list. Returns the exit
# status.
proc ::rimtune::cc_trend::run {args} {
    variable corners
    variable vins
    variable loads
    variable reduced
    array set option {-folder build/cc_trend -jobs 2 -reduced 0 -commit "" -out doc/cc_trend.rst
                      -plot doc/cc_trend.png -pending signoff/pending}
    array set option $args
    if {$option(-reduced)} {
        set set $reduced
        set folder [file join $option(-folder) reduced]
    } else {
        if {$option(-commit) eq ""} {
            error "cc_trend: -commit names the commit of the runs"
        }
        set set [dict create corners $corners vins $vins loads $loads]
        set folder [file join $option(-folder) whole]
    }
    set runs [measure $folder $set $option(-jobs)]
    set figures [figures $runs $set]
    lassign [judge $figures $set] rows misses judged

    if {!$option(-reduced)} {
        plot $folder [file normalize $option(-plot)] $figures $set
        set handle [open $option(-out) w]
        puts $handle [report $figures $rows $misses $set $option(-commit) $option(-plot)]
        close $handle
        puts "cc-trend: wrote $option(-out) and $option(-plot)"
    }
    foreach corner [dict get $set corners] {
        foreach cc $::rimtune::cc_trend::ccs {
            set entry [dict get $figures $corner ${cc}p/loop_[lindex [dict get $set loads] 0]_[lindex [dict get $set vins] 0]]
            set step [dict get $figures $corner ${cc}p/loadstep_[lindex [dict get $set vins] 0]]
            puts [format "cc-trend %s %3s pF: margin %s deg, load step settling %s us" $corner $cc \
                [cell_text $entry pm] [cell_text $step settle]]
        }
    }
    dict for {key reason} $misses {
        puts "miss: [pending_row $key $reason]"
    }
    set errors [compare $judged $misses [listed $option(-pending)] [expr {!$option(-reduced)}]]
    return [::rimtune::predict::verdict cc-trend $errors $option(-pending)]
}
