current_design central_cells

# the block is combinational, so a virtual clock times it from port to port
set period 2.5
set io_fraction 0.2
create_clock -name vclk -period $period

set_input_delay [expr {$period * $io_fraction}] -clock vclk [all_inputs]
set_output_delay [expr {$period * $io_fraction}] -clock vclk [all_outputs]
set_driving_cell -lib_cell sedge_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
