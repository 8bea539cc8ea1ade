current_design test_mode

set clk_period 25.0
set io_delay 5.0

create_clock -name clk -period $clk_period [get_ports clk]

# hit sets the capture flop on its own edge and reaches clk only through the
# two-flop synchronizer, so the two clocks are never timed against each other
create_clock -name hit -period $clk_period [get_ports hit]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

set_input_delay $io_delay -clock clk [get_ports {rst_n test_en start burst_length*}]
set_output_delay $io_delay -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
