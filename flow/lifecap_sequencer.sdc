current_design lifecap_sequencer

set period 62.5
set port_delay_max [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# 5 % derate on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester inputs
# wake, tm and strobe are asynchronous and pass two flops, but keep a bound like the clocked inputs
set inputs [list rst_n wake tm strobe]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $inputs]
set_input_delay -clock clk -max $port_delay_max [get_ports $inputs]
set_input_delay -clock clk -min 0 [get_ports $inputs]

# phase outputs into the array drivers, status outputs to the tester
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max $port_delay_max [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
