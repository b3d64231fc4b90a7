# ==============================================================================
# wave.tcl  Bench copies and wrdata waveforms for the second calculations
# ==============================================================================

# ------------------------------------------------------------------------------
# Deck copies
# ------------------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Copy of a deck with the vectors written after its last tran line, one
# time column and one column a vector. The last tran line is the bench's own,
# because the guard's tran lies in its include file.
proc wave_deck {deck name file vectors} {
    set lines [split [read_text $deck] \n]
    set found [lsearch -all -regexp $lines {^\s*tran\s}]
    if {$found eq ""} { error "$deck has no tran line" }
    set at [expr {[lindex $found end] + 1}]
    set lines [linsert $lines $at "set wr_singlescale" "wrdata $file [join $vectors]"]
    return [makeFile [join $lines \n] $name]
}

# copy of a bench with a patch of tests/faults applied
proc patched_bench {bench patch} {
    global root
    set dir [makeDirectory bench_[clock clicks]]
    file mkdir [file join $dir benches]
    file copy [file join $root $bench] [file join $dir $bench]
    exec patch -s -p1 -d $dir -i [file join $root tests faults $patch]
    return [file join $dir $bench]
}

# copy of a deck with one exact piece of text replaced, which must be there
proc edited_deck {deck name from to} {
    set text [read_text $deck]
    if {[string first $from $text] < 0} { error "$deck has no \"$from\"" }
    return [makeFile [string map [list $from $to] $text] $name]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Columns of a wrdata file as a list {times values...}, refusing a missing
# file, a garbled or short line and a time that does not increase.
proc read_wave {file count} {
    for {set index 0} {$index <= $count} {incr index} { set column($index) {} }
    set row 0
    foreach line [split [read_text $file] \n] {
        incr row
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 1} {
            error "$file line $row has [llength $fields] fields, not [expr {$count + 1}]"
        }
        foreach field $fields {
            if {![::rimtune::ngspice::number $field]} {
                error "$file line $row has a garbled number $field"
            }
        }
        set time [lindex $fields 0]
        if {[llength $column(0)] > 0 && $time <= [lindex $column(0) end]} {
            error "$file line $row goes back in time to $time"
        }
        set index 0
        foreach field $fields {
            lappend column($index) [expr {double($field)}]
            incr index
        }
    }
    if {[llength $column(0)] < 2} { error "$file holds fewer than two points" }
    set columns {}
    for {set index 0} {$index <= $count} {incr index} { lappend columns $column($index) }
    return $columns
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

# Points of the window from..to, with both ends interpolated, as {times
# values}. The data must cover the window.
proc wave_window {times values from to} {
    if {$from >= $to} { error "empty window $from to $to" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the data"
    }
    set inside_times  [list $from]
    set inside_values [list [wave_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend inside_times $time
            lappend inside_values $value
        }
    }
    lappend inside_times $to
    lappend inside_values [wave_at $times $values $to]
    return [list $inside_times $inside_values]
}

# value at a time, interpolated on a straight line
proc wave_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the data"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# time average over the window
proc wave_average {times values from to} {
    lassign [wave_window $times $values $from $to] times values
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + ($v0 + $v1) / 2 * ($t1 - $t0)}]
    }
    return [expr {$sum / ($to - $from)}]
}

# greatest or least value in the window
proc wave_peak {times values from to sense} {
    lassign [wave_window $times $values $from $to] times values
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        default { error "sense $sense is neither max nor min" }
    }
}

# Last time in the window at which the value lies outside level +- band,
# interpolated to the edge of the band, or from when it never does. A value
# outside the band at the end of the window has not settled, which is an
# error.
proc wave_settle {times values from to level band} {
    lassign [wave_window $times $values $from $to] times values
    if {abs([lindex $values end] - $level) > $band} {
        error "outside the band of $band around $level at $to"
    }
    for {set index [expr {[llength $values] - 2}]} {$index >= 0} {incr index -1} {
        set v0 [lindex $values $index]
        if {abs($v0 - $level) > $band} {
            set v1 [lindex $values $index+1]
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set edge [expr {$v0 > $level ? $level + $band : $level - $band}]
            return [expr {$t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $from
}

# Amplitude of the sine at frequency in the window, from a least-squares fit
# of offset, slope, sine and cosine over the integral of the window. A window
# shorter than one period, or with fewer than 50 points a period, is refused.
proc wave_sine {times values from to frequency} {
    lassign [wave_window $times $values $from $to] times values
    set periods [expr {($to - $from) * $frequency}]
    if {$periods < 0.999999} { error "window of $periods periods is shorter than one" }
    if {[llength $times] < 50 * $periods} {
        error "[llength $times] points are too few for $periods periods"
    }

    # normal equations
    set omega [expr {2 * acos(-1) * $frequency}]
    set middle [expr {($from + $to) / 2}]
    set gram [lrepeat 4 [lrepeat 4 0.0]]
    set right [lrepeat 4 0.0]
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set before [expr {$index > 0 ? [lindex $times $index-1] : $time}]
        set after  [expr {$index < $count - 1 ? [lindex $times $index+1] : $time}]
        set weight [expr {($after - $before) / 2}]
        set basis [list 1.0 [expr {($time - $middle) * $frequency}] \
            [expr {sin($omega * $time)}] [expr {cos($omega * $time)}]]
        set value [lindex $values $index]
        for {set row 0} {$row < 4} {incr row} {
            set term [expr {$weight * [lindex $basis $row]}]
            lset right $row [expr {[lindex $right $row] + $term * $value}]
            for {set column 0} {$column < 4} {incr column} {
                lset gram $row $column [expr {[lindex $gram $row $column] + $term * [lindex $basis $column]}]
            }
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < 4} {incr row} {
            if {abs([lindex $gram $row $pivot]) > abs([lindex $gram $best $pivot])} { set best $row }
        }
        if {[lindex $gram $best $pivot] == 0} { error "singular fit" }
        set swap [lindex $gram $pivot]
        lset gram $pivot [lindex $gram $best]
        lset gram $best $swap
        set swap [lindex $right $pivot]
        lset right $pivot [lindex $right $best]
        lset right $best $swap
        for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
            set factor [expr {[lindex $gram $row $pivot] / [lindex $gram $pivot $pivot]}]
            for {set column $pivot} {$column < 4} {incr column} {
                lset gram $row $column [expr {[lindex $gram $row $column] - $factor * [lindex $gram $pivot $column]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $pivot]}]
        }
    }
    set solution [lrepeat 4 0.0]
    for {set row 3} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set column [expr {$row + 1}]} {$column < 4} {incr column} {
            set sum [expr {$sum - [lindex $gram $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $gram $row $row]}]
    }
    return [expr {hypot([lindex $solution 2], [lindex $solution 3])}]
}
