# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]

# INPUTS
set_input_delay -clock clk -max 1.0 [get_ports {rst_n en load d[*]}
set_input_delay -clock clk -min 0.5 [get_ports {rst_n en load d[*]}]
