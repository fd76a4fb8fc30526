# mt_cal at 50 MHz with a 5% derate
current_design mt_cal

set clock_period 20.0
set io_budget [expr {$clock_period * 0.2}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay $io_budget -clock clk [all_inputs -no_clocks]
set_output_delay $io_budget -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
