# Sequencer timing constraints

set period 10.0
set io_delay 2.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Bound the ports
set inputs [list [get_ports start] [get_ports q] [get_ports qb]]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Leave the raw reset untimed
# rst_n only clears the two-flop reset synchroniser, whose release is retimed
# to the clock. The synchroniser output to every other flop stays timed.
set_false_path -from [get_ports rst_n]

# Derate cells and nets by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
