define_corner vdd_off -process tt -models combined/sky130.lib.spice -vdd 1.81 -temperature 25 \
    -kit sky130_fd_sc_hd -liberty sky130_fd_sc_hd__tt_025C_1v80.lib
