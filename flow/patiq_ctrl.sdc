# ---------------------------------------------------------------------------
# patiq_ctrl.sdc: patiq_ctrl at 62.5 MHz
# ---------------------------------------------------------------------------
current_design patiq_ctrl

# clocks
create_clock -name clk   -period 16 [get_ports clk]
create_clock -name fbclk -period 16 [get_ports fbclk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ports
set comparators [get_ports {amp_hi vctrl_lo vctrl_hi}]
set others      [get_ports {rst_n phase_wide cfg_req cfg_we cfg_addr[*] cfg_wdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set_input_delay  3.2 -clock clk $others
set_output_delay 3.2 -clock clk [all_outputs]

# The comparators decide after the falling clk edge and are read on the next rising one.
set_input_delay  4.0 -clock clk -clock_fall $comparators

# Gray count, clk toggle, loss flag and its answer cross between clk and fbclk. Each
# crossing keeps a bound of one period on its data path, so the bits of one Gray code
# land in the same destination cycle, and has no hold check.
set_max_delay 16 -ignore_clock_latency -from [get_clocks clk]   -to [get_clocks fbclk]
set_max_delay 16 -ignore_clock_latency -from [get_clocks fbclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]   -to [get_clocks fbclk]
set_false_path -hold -from [get_clocks fbclk] -to [get_clocks clk]
