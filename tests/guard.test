# ==============================================================================
# guard.test  Guard-ring check on generated layout cases
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The cases are GDS files, so they are written here by their committed
# generator and never committed themselves.
proc cases {} {
    global env guard_cases
    if {[info exists guard_cases]} {
        return $guard_cases
    }
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it names the Python with the klayout module"
    }
    set folder [makeDirectory guard_cases]
    exec $env(PYTHON_EXE) tests/cases/guard_cases.py $folder
    write_text [file join $folder groups.txt] "# group  tap  net  cells\npair     p    VSS  ldo_nvt_*_g0\n"
    set guard_cases $folder
    return $folder
}

# output and exit status of the check on a case
proc check {layout {groups ""}} {
    global env
    set folder [cases]
    if {$groups eq ""} {
        set groups [file join $folder groups.txt]
    }
    if {[file pathtype $layout] eq "relative" && ![file exists $layout]} {
        set layout [file join $folder $layout.gds]
    }
    set status [catch {exec $env(PYTHON_EXE) layout/check_guard.py $layout $groups 2>@1} output]
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

# Ring centre line 12 um x 6 um and tap 0.29 um wide: 12.290 um x 6.290 um.
test guard_intact {an intact ring passes, with its size against the hand calculation} -body {
    lassign [check guard_intact] status output
    list $status [regexp {4 devices, ring 12\.290 um x 6\.290 um on VSS, li closed, 0\.000 um of the centre line uncovered, metal1 closed} $output] \
        [lindex [split [string trim $output] \n] end]
} -result {0 1 {guard-ring check: passed}}

test guard_gap_inside {a contact gap of 1.49 um passes} -body {
    lassign [check guard_gap_inside] status output
    list $status [regexp {licon, largest gap 1\.490 um} $output]
} -result {0 1}

test guard_gap_past {a contact gap of 1.51 um fails} -body {
    lassign [check guard_gap_past] status output
    list $status [regexp -all {FAILED group pair: 1\.510 um of the ring without a (licon|mcon)} $output]
} -result {1 2}

test guard_gap_past_left {the same gap on the last side fails} -body {
    lassign [check guard_gap_past_left] status output
    list $status [regexp -all {FAILED group pair: 1\.510 um of the ring without a (licon|mcon)} $output]
} -result {1 2}

test guard_short {a ring one tap short of enclosing the pair fails} -body {
    lassign [check guard_short] status output
    list $status [regexp {FAILED group pair: the ring does not enclose 1 of its 4 devices} $output]
} -result {1 1}

test guard_vin {a ring on VIN fails} -body {
    lassign [check guard_vin] status output
    list $status [regexp {FAILED group pair: the ring is on VIN, not VSS} $output]
} -result {1 1}

test guard_open {an open ring fails with its gap} -body {
    lassign [check guard_open] status output
    list $status [regexp {FAILED group pair: the p\+ tap around it is open, 1 gaps .*: 1\.000 um at} $output]
} -result {1 1}

test guard_strap_break {a metal1 strap with a break fails} -body {
    lassign [check guard_strap_break] status output
    list $status [regexp {FAILED group pair: the metal1 strap is open on the ring} $output]
} -result {1 1}

test guard_missing {a pair without a ring fails} -body {
    lassign [check guard_missing] status output
    list $status [regexp {FAILED group pair: no p\+ ring around its 4 devices} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

test guard_empty {an empty layout fails} -body {
    set path [file join [cases] empty.gds]
    write_text $path ""
    lassign [check $path] status output
    list $status [regexp {FAILED .*empty\.gds is empty} $output]
} -result {1 1}

test guard_garbled {a garbled layout fails} -body {
    set path [file join [cases] garbled.gds]
    write_text $path "this is no stream file\n"
    lassign [check $path] status output
    list $status [regexp {FAILED .*garbled\.gds cannot be read} $output]
} -result {1 1}

test guard_missing_layout {a missing layout fails} -body {
    lassign [check [file join [cases] nofile.gds]] status output
    list $status [regexp {FAILED .*nofile\.gds is missing} $output]
} -result {1 1}

test guard_no_device {a group that matches no device fails} -body {
    set groups [file join [cases] other_groups.txt]
    write_text $groups "pair p VSS ldo_none_*\n"
    lassign [check guard_intact $groups] status output
    list $status [regexp {FAILED group pair: no device matches ldo_none_\*} $output]
} -result {1 1}

test guard_garbled_groups {a garbled group line fails} -body {
    set groups [file join [cases] garbled_groups.txt]
    write_text $groups "pair x VSS\n"
    lassign [check guard_intact $groups] status output
    list $status [regexp {FAILED .*line 1 is no group} $output]
} -result {1 1}

test guard_no_groups {a group file without a group fails} -body {
    set groups [file join [cases] no_groups.txt]
    write_text $groups "# group  tap  net  cells\n"
    lassign [check guard_intact $groups] status output
    list $status [regexp {FAILED .*names no guarded group} $output]
} -result {1 1}

cleanupTests
