# Encoder constraints

set period 325.52

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Code from the source, changed on the falling edge
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_input_delay 5 -clock clk -clock_fall [get_ports {code[*]}]

# Element bits, caught by the driver latches as the transfer phase ends
# The 20 ns before the falling edge leave room for the latch set-up and the
# wires to the array.
set_output_delay 20 -clock clk -clock_fall [get_ports {d[*] overrange}]
set_load 0.02 [all_outputs]

# Asynchronous inputs, each caught by its own synchroniser
set_false_path -from [get_ports {rst_n test_therm}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
