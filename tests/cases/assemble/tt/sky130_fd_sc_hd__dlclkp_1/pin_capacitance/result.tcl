cell sky130_fd_sc_hd__dlclkp_1
arc pin_capacitance
job pin_capacitance
corner tt
kind capacitance
grid first
values {CLK {rise_capacitance 4.37303e-15 fall_capacitance 4.36087e-15} GATE {rise_capacitance 1.88787e-15 fall_capacitance 1.8758e-15}}
finished 1797796817
