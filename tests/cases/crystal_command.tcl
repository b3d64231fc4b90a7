# ==============================================================================
# crystal_command.tcl  Crystal file that tries to write a file
# ==============================================================================

set handle [open crystal_escape.txt w]
puts $handle escaped
close $handle
dict create f 32768
