# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# INPUTS
set_input_delay -clock clk -max 1.0 [get_ports d]
set_input_delay -clock clk -min 0.5 [get_ports d]
set_input_transition 0.05 [get_ports d]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [get_ports q]
set_output_delay -clock clk -min 0.0 [get_ports q]
set_load 0.017836 [get_ports q] ;# four inv_2 A pins at tt
