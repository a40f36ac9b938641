# Hayslew gain decoder timing and transistor netlist

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/6_final.odb

# load both Liberty corners with the final constraints and extraction
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# print the worst slack of each check at each corner
foreach corner {slow fast} {
    foreach {check limit} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $limit]
        puts [format "corner %s %s slack %.4f ns" $corner $check [sta::time_sta_ui $slack]]
    }
}

# write the netlist of the logic cells, without fill
write_cdl -masters $::env(STDCELL_CDL) $::env(FLOW_CDL)
