# Hayslew gain decoder timing under the channel's load

source [file join [file dirname [info script]] .. flow timing.tcl]

# the flow's constraints with the channel's output loads in place of theirs
read_routed $::env(DECODE_RESULTS) $::env(DECODE_LOADS)
print_slacks

# count the drivers loaded beyond their Liberty tables
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max slew violations [sta::max_slew_violation_count]"
