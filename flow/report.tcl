read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# routed parasitics from the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RULES)
write_spef $::env(REPORT_SPEF)
read_spef $::env(REPORT_SPEF)

puts "setup_slack_ns = [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns = [expr {[sta::worst_slack_cmd min] * 1e9}]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "antenna_violations = [check_antennas]"

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE"} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }
}
puts "cells = $cells"
puts "cell_area_um2 = $area"

report_power
report_check_types -max_slew -max_capacitance -violators
report_checks -path_delay max
report_checks -path_delay min
