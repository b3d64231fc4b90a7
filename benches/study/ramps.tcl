# ==============================================================================
# ramps.tcl  Start-up peak for VIN ramps of 1 us and 1 ms
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $here lib.tcl]
file mkdir build/ramps

# the sign-off configuration with the ramp deck added as a bench of its own
set handle [open signoff/ldo.toml]
set config [read $handle]
close $handle
append config "\n\[\[bench\]\]\nname = \"ramp\"\ndeck = \"benches/study/startup_ramp.sp\"\n"
set handle [open build/ramps/ramps.toml w]
puts -nonewline $handle $config
close $handle

# extracted layout, as built by make: two corners, two VIN and two ramps
lassign [study::signoff_sim {build/ramps/ramps.toml ramp --corner ff_hot,ss_cold
    --at vdd=1.8,3.3 --at tramp=1u,1m -j 4 --out build/ramps/run}] code output
lassign [study::sim_points ramp $code $output {peak_v}] points failures
if {[dict size $points] != 8} {
    lappend failures "[dict size $points] of 8 points read"
}
if {[llength $failures] > 0} {
    puts $output
    foreach failure $failures {
        puts stderr "FAILED $failure"
    }
    exit 1
}
foreach line [split $output \n] {
    if {[string match "ramp *" $line]} { puts $line }
}
