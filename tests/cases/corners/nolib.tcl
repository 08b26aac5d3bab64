define_corner nolib -process tt -models combined/sky130.lib.spice -vdd 1.80 -temperature 25 \
    -kit sky130_fd_sc_hd -liberty nolib.lib
