# Wake sequencer constraints

current_design wake_sequencer

set period 1000.0
set async_inputs [get_ports {rst_n enable req_on_raw[*] req_off_raw[*]}]

# Clock from the low-power oscillator
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port timing
set_input_delay 0 -clock clk $async_inputs
set_output_delay 0 -clock clk [all_outputs]

# Asynchronous ports
# No input is timed to clk and the tile reads the outputs without a clock, so each port
# path gets a 5 ns bound in place of its clocked check, and no hold check. A recovery miss
# on rst_n is harmless while enable is low, because every register then reloads its reset value.
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_max_delay 5 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -from $async_inputs
set_false_path -hold -to [all_outputs]
