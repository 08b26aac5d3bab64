note {canned input for tests/assemble.test; plausible numbers, not a measurement}
cell sky130_fd_sc_hd__dfxtp_1
arc pin_capacitance
job pin_capacitance
corner tt
kind capacitance
values {CLK {rise_capacitance 1.877e-15 fall_capacitance 1.712e-15} D {rise_capacitance 1.674e-15 fall_capacitance 1.681e-15}}
