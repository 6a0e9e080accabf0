# logic timing constraints

current_design hoypix_logic

set clk_period 80.0
set clk_port [get_ports {in_bits[2]}]
set comp_lo_port [get_ports {in_bits[0]}]
set comp_hi_port [get_ports {in_bits[1]}]
set periphery_ports [get_ports {in_bits[3] in_bits[4] in_bits[5]}]

# clocks
create_clock -name clk -period $clk_period $clk_port
set_clock_uncertainty 0.2 [get_clocks clk]

# The comparator outputs follow the photons and never clk, so comp_lo is a clock of its own.
# The toggles cross into clk through two synchronizer stages, so their hold is left unchecked
# and their delay is only bounded to half a clk period.
create_clock -name comp_lo -period $clk_period $comp_lo_port
set_clock_uncertainty 0.2 [get_clocks comp_lo]
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency \
    -from [get_clocks comp_lo] -to [get_clocks clk]
set_false_path -hold -from [get_clocks comp_lo] -to [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# periphery inputs and counter outputs
set_input_delay [expr {0.2 * $clk_period}] -clock clk $periphery_ports
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# Time the gates and rst_n into the window flops like the crossing, because the
# periphery changes them without regard to the photons.
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency \
    -from [get_clocks clk] -to [get_clocks comp_lo]
set_false_path -hold -from [get_clocks clk] -to [get_clocks comp_lo]

# comp_hi clears the veto flag asynchronously and may fall at any time against
# comp_lo, so only its delay to the flag is bounded.
set_input_delay 0 -clock comp_lo $comp_hi_port
set_max_delay [expr {$clk_period / 2}] -from $comp_hi_port
set_false_path -hold -from $comp_hi_port
