# ---------------------------------------------------------------------------
# flow.tcl: one corner's slack, antennas and power of patiq_ctrl
# ---------------------------------------------------------------------------
read_db $::env(PATIQ_ODB)
read_liberty $::env(PATIQ_LIBERTY)
read_sdc $::env(PATIQ_SDC)
set_propagated_clock [all_clocks]

# derates, whatever the SDC holds
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PATIQ_RCX_RULES)
write_spef $::env(PATIQ_SPEF)
read_spef $::env(PATIQ_SPEF)

# figures
foreach clock {clk fbclk} {
  puts "${clock}_period_ns = [sta::format_time [[sta::find_clock $clock] period] 4]"
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_violations = [check_antennas]"
report_power -digits 6
