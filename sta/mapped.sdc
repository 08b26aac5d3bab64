# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# INPUTS
set_input_delay -clock clk -max 1.0 [get_ports {rst_n en load d[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n en load d[*]}]
# The latch data is launched on the falling edge, while the latch is closed, so the latch
# borrows no time and its setup check has a slack of its own.
set_input_delay -clock clk -clock_fall -max 0.5 [get_ports {latch_d[*]}]
set_input_delay -clock clk -clock_fall -min 0.25 [get_ports {latch_d[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n en load d[*] latch_d[*]}]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [get_ports {count[*] held[*] loaded[*] latched[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {count[*] held[*] loaded[*] latched[*]}]
set_load 0.017836 [get_ports {count[*] held[*] loaded[*] latched[*]}] ;# four inv_2 A pins at tt
