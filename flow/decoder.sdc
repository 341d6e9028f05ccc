current_design decoder

set clk_period 5.0
set clock_buffer 0.25
set latch_setup 0.2
set latch_hold 0.05
set code_late 1.5
set code_early 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# the decoder clock arrives through the analog clock buffer, and so do the latch clocks
set_clock_latency -source $clock_buffer [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {code[*] rst_n}]
set_load 0.01 [get_ports {cells[*]}]

# the latches open at the falling edge and close at the rising edge, both after the clock buffer
set_output_delay -clock clk -clock_fall -max $latch_setup [get_ports {cells[*]}]
set_output_delay -clock clk -min [expr {-$latch_hold}] -add_delay [get_ports {cells[*]}]

# code and rst_n are launched at the falling edge of the CLK pin, which has no buffer delay yet
set_input_delay -clock clk -clock_fall -source_latency_included -max $code_late [get_ports {code[*] rst_n}]
set_input_delay -clock clk -clock_fall -source_latency_included -min $code_early [get_ports {code[*] rst_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
