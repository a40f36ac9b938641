# Hayslew gain decoder timing at both Liberty corners

# Read the routed database at the flow's slow and fast corners with its final
# constraints and extraction. A loads file, where given, is sourced after the
# constraints, so that its set_load lines replace theirs.
proc read_routed {results {loads ""}} {
    set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
    read_db $results/6_final.odb
    define_corners slow fast
    read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    read_sdc $results/6_final.sdc
    if {$loads ne ""} {
        source $loads
    }
    read_spef $results/6_final.spef
}

# print the worst slack of each check at each corner
proc print_slacks {} {
    foreach corner {slow fast} {
        foreach {check limit} {setup max hold min} {
            set slack [sta::worst_slack_scene [sta::find_scene $corner] $limit]
            puts [format "corner %s %s slack %.4f ns" $corner $check [sta::time_sta_ui $slack]]
        }
    }
}
