foreach liberty $env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $env(FLOW_ODB)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_RCX_RULES)

# timing
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# layout
check_antennas

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts [format "cells %d" $cells]
puts [format "cell area %.2f um2" $area]
puts [format "die %.2f by %.2f um" \
    [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]
