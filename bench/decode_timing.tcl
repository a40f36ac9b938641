# Hayslew gain decoder timing under the channel's load

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $::env(DECODE_RESULTS)/6_final.odb

# both Liberty corners with the final constraints
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(DECODE_RESULTS)/6_final.sdc

# replace the constraint's output loads with the channel's
source $::env(DECODE_LOADS)
read_spef $::env(DECODE_RESULTS)/6_final.spef

# print the worst slack of each check at each corner
foreach corner {slow fast} {
    foreach {check limit} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $limit]
        puts [format "corner %s %s slack %.4f ns" $corner $check [sta::time_sta_ui $slack]]
    }
}

# count the drivers loaded beyond their Liberty tables
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max slew violations [sta::max_slew_violation_count]"
