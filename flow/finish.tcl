# Hayslew gain decoder timing and transistor netlist

source [file join [file dirname [info script]] timing.tcl]

# time both corners with the final constraints and extraction
read_routed $::env(FLOW_RESULTS)
print_slacks

# write the netlist of the logic cells, without fill
write_cdl -masters $::env(STDCELL_CDL) $::env(FLOW_CDL)
