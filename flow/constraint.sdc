# decimator constraints

current_design decimator

set clk_period 500.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# port budgets
set inputs [all_inputs -no_clocks]
set io_delay [expr {$clk_period * $io_share}]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
