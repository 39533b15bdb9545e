# CLOCK
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# HOST PORTS
set host_inputs [get_ports {START LTA SETTLE[*]}]
set_input_delay -clock CLK -max 6.0 $host_inputs
set_input_delay -clock CLK -min 1.0 $host_inputs
set_output_delay -clock CLK -max 6.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
set async_inputs [get_ports {WIN[*] WIN_FLOOR RST_N}]
set_input_delay -clock CLK 0.0 $async_inputs

# The comparator word and RST_N switch at any time and are caught by the two-flop
# synchronisers, so only their wire delay is bounded, and they get no hold or removal check.
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs
