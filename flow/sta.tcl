# Derated timing of the routed sequencer at one Liberty corner
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Apply the 5% derate to cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout

# Estimate the power at the clock rate, other inputs at the default activity
report_power -digits 6 > $::env(WORK)/power_$::env(CORNER).rpt

# Print the figures of this corner
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
check_antennas
set antenna [ant::antenna_violation_count]
puts [format "corner %s setup %.3f hold %.3f electrical %d antenna %d" $::env(CORNER) \
  $setup $hold $electrical $antenna]
