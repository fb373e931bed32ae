current_design hemcurve_tap

# the flow's abc step reads the period from this exact line
set clk_period 100.0
set port_delay 20.0

create_clock -name tap_clock -period $clk_period [get_ports clk]

set_input_delay $port_delay -clock tap_clock [all_inputs -no_clocks]
set_output_delay $port_delay -clock tap_clock [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
