set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
read_db      $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
# worst slacks, in ns (OpenSTA works in seconds)
puts "setup_${corner}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_${corner}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

if {$corner eq "slow"} {
    # cells (fillers aside) and their area
    set block [ord::get_db_block]
    set dbu   [$block getDbUnitsPerMicron]
    set cells 0
    set area  0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[string match sg13g2_fill* [$master getName]]} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    set die [$block getDieArea]
    puts "cells = $cells"
    puts "cell_area_um2 = [format %.0f $area]"
    puts "die_area_um2 = [format %.0f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
    puts "antenna_nets = [check_antennas]"
}
