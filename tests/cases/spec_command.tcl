# ==============================================================================
# spec_command.tcl  Specification that tries to write a file
# ==============================================================================

set handle [open spec_escape.txt w]
puts $handle escaped
close $handle
dict create vin_min 1.8
