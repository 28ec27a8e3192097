# Sequencer figures from the routed flow

set results $::env(SEQ_RESULTS)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set out [open $::env(SEQ_FIGURES) w]

# Read both corners, the routed block and its extracted parasitics
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Apply the constraints with the built tree, the derate among them
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]
set_propagated_clock [all_clocks]

# Time each corner
set endpoints [llength [sta::endpoints]]
puts $out "endpoints $endpoints"
foreach corner {slow fast} {
  puts $out "setup_slack_ns_$corner [sta::worst_slack -max -corner $corner]"
  puts $out "hold_slack_ns_$corner [sta::worst_slack -min -corner $corner]"
}
report_checks -path_delay max -format full_clock_expanded -corner slow
report_checks -path_delay min -format full_clock_expanded -corner fast
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count electrical and antenna violations
puts $out "max_slew [sta::max_slew_violation_count]"
puts $out "max_capacitance [sta::max_capacitance_violation_count]"
puts $out "max_fanout [sta::max_fanout_violation_count]"
puts $out "antenna [check_antennas]"
close $out
