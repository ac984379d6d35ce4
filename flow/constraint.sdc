# Donresi logic timing
current_design donresi_control

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# cmp settles within 20 ns of the falling edge, in the low half of the cycle
set_input_delay [expr {$period / 2 + 20.0}] -clock clk [get_ports cmp]

# Reset and power-down go through the reset synchroniser
set_false_path -from [get_ports {rst_n pd}]

# Outputs drive kit buffers at the analog boundary
set_output_delay 20.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n pd}]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
