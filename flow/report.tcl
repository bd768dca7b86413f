# Routed counter figures

# Load the routed block at both corners
read_db $::env(RESULTS_DIR)/5_route.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

# Count cells and area, fillers aside
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } { continue }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]

# Check antennas on the final route
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/flow_antennas.log]

# Write the figures
set figures [open $::env(FLOW_FIGURES) w]
puts $figures "cells = $cells"
puts $figures [format "core_area_um2 = %.1f" $core_area]
puts $figures [format "cell_area_um2 = %.1f" $cell_area]
puts $figures "antenna_nets = $antenna_nets"
foreach corner {slow fast} {
  puts $figures [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $figures [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $figures

# Keep the worst paths for the reader
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(REPORTS_DIR)/flow_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $::env(REPORTS_DIR)/flow_hold.rpt
