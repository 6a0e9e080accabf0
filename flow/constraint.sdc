# logic timing constraints

current_design hoypix_logic

# comp_lo pulses come at least 80 ns apart, because the analog chain takes longer than
# that to separate two photons.
set window_period 80.0
set comp_lo_port [get_ports {in_bits[0]}]
set comp_hi_port [get_ports {in_bits[1]}]
set periphery_ports [get_ports {in_bits[3] in_bits[4] in_bits[5]}]

# clocks
# comp_lo clocks the window flops, and through each counter's gate the counter itself.
# The periphery drives rst_n and the gates and reads the counts on a clock of its own,
# which the logic never sees, so it is a virtual clock here.
create_clock -name comp_lo -period $window_period $comp_lo_port
set_clock_uncertainty 0.2 [get_clocks comp_lo]
create_clock -name periphery -period $window_period
set_clock_uncertainty 0.2 [get_clocks periphery]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# periphery inputs and counter outputs
set_input_delay [expr {0.2 * $window_period}] -clock periphery $periphery_ports
set_output_delay [expr {0.2 * $window_period}] -clock periphery [all_outputs]

# The periphery changes the gates and rst_n without regard to the photons, and reads
# the counts with the gates closed, so both crossings are only bounded in delay.
set_max_delay [expr {$window_period / 2}] -ignore_clock_latency \
    -from [get_clocks periphery] -to [get_clocks comp_lo]
set_false_path -hold -from [get_clocks periphery] -to [get_clocks comp_lo]
set_max_delay [expr {$window_period / 2}] -ignore_clock_latency \
    -from [get_clocks comp_lo] -to [get_clocks periphery]
set_false_path -hold -from [get_clocks comp_lo] -to [get_clocks periphery]

# comp_hi clears the veto flag asynchronously and may fall at any time against
# comp_lo, so only its delay to the flag is bounded.
set_input_delay 0 -clock comp_lo $comp_hi_port
set_max_delay [expr {$window_period / 2}] -from $comp_hi_port
set_false_path -hold -from $comp_hi_port
