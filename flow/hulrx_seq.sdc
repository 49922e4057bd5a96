current_design hulrx_seq

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# io budgets, a fifth of the period each side
set_input_delay 6.25 -clock clk [all_inputs -no_clocks]
set_output_delay 6.25 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# 5 % on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
