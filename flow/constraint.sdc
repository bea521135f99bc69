# sabagc lane logic: clk250 from the lane's divider, 5 % derate at every corner
current_design sabagc_logic

set period 4.0
create_clock -name clk250 -period $period [get_ports clk250]
set_clock_uncertainty 0.05 [get_clocks clk250]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# The demux launches data[7:0] and pd_high on clk250's falling edge. The lane's rows
# data_launch_early and data_launch_late hold their change between 1.0 and 3.0 ns after
# clk250 rises at every locked corner, and the lane measures 1.99 to 2.20 ns, so the
# bounds leave about 1 ns of margin on either side. The RC replica's comparator launches
# rc_high on the same edge as pdcomp, so it takes the same bounds.
set lane_inputs [get_ports {data[*] pd_high rc_high}]
set_input_delay -clock clk250 -min 1.0 $lane_inputs
set_input_delay -clock clk250 -max 3.0 $lane_inputs

# register port and outputs, synchronous to clk250 at 20 % of the period
set host_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk250 -min 0.0 $host_inputs
set_input_delay -clock clk250 -max [expr {0.2 * $period}] $host_inputs
set_output_delay -clock clk250 -min 0.0 [all_outputs]
set_output_delay -clock clk250 -max [expr {0.2 * $period}] [all_outputs]

# rst_n asserts asynchronously and its release goes through a two-flop synchroniser
set_false_path -from [get_ports rst_n]
