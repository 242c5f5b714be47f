# alamon sequencer constraints
current_design alamon_sequencer

# 10 MHz, the fastest clock of the sequencer
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# Reset assertion is asynchronous and its release is synchronised inside, so the port's
# timing to the synchroniser is not checked.
set_false_path -from [get_ports rst_n]

# derate every cell and wire by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
