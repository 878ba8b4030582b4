current_design eb_seq

set period 1000.0
set budget [expr {0.2 * $period}]

create_clock -name tck -period $period [get_ports tck]

# drivers and loads as eb_top places them; test_ok drives its pin, loaded as in the bench top
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports tck]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n test_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports bias_ok]
set_load 0.01 [get_ports {sel[*] done}]
set_load 1.0 [get_ports test_ok]

set_input_delay $budget -clock tck [get_ports {rst_n test_en bias_ok}]
set_output_delay $budget -clock tck [all_outputs]

# test_en and bias_ok are asynchronous to tck and enter through two-flop synchronisers
set_false_path -from [get_ports {test_en bias_ok}] -to [all_registers]

# rst_n is asynchronous too: at its release every flop already holds its reset
# value, and only the synchronisers' first stages sample an input of their own
set_false_path -from [get_ports rst_n]
