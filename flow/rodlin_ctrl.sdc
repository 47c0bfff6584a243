# Rodlin trim controller constraints

set period 100.0
set clock_port [get_ports clk]
set data_inputs [get_ports {rst_n trim_mode trim_start fuse[*]}]
set outputs [all_outputs]

# Define the 10 MHz clock
create_clock -name clk -period $period $clock_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Model the drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Budget the tester inputs and the fuses
set_input_delay -max 20.0 -clock clk $data_inputs
set_input_delay -min 1.0 -clock clk $data_inputs

# The comparator latch settles a few ns after the rising edge and cmp is
# sampled at the falling edge, so its budget counts from the rising edge.
set_input_delay -max 10.0 -clock clk [get_ports cmp]
set_input_delay -min 1.0 -clock clk [get_ports cmp]

# Budget the code bus and trim_done
set_output_delay -max 20.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
