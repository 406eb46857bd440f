# rowcells constraints; $corner (0v50 | 1v80) is set by sta.tcl
create_clock -name clk -period $clock_period($corner) [get_ports clk]
set_propagated_clock [all_clocks]
set data_in [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell $input_driver -pin Y $data_in
set_driving_cell -lib_cell $input_driver -pin Y [get_ports clk]
set_input_delay 0 -clock clk $data_in
set_output_delay 0 -clock clk [all_outputs]   ;# gclk too: its arrival is the clock tree's insertion delay
set_load $output_load [all_outputs]
