note {canned input for tests/assemble.test; plausible numbers, not a measurement}
cell sky130_fd_sc_hd__dfxtp_1
arc setup_rising_D
job setup_rising_D_rise
corner tt
kind constraint
timing_type setup_rising
related_pin CLK
pin D
edge rise
index_1 {1e-11 5e-10 1.5e-09}
index_2 {1e-11 5e-10 1.5e-09}
values {{5.083e-11 1.6496e-10 2.4349e-10} {-1.8134e-11 8.3787e-11 1.4767e-10} {-4.5396e-11 5.0421e-11 1.1064e-10}}
points {{i 0 j 0 value 5.083e-11 bracket {5.022e-11 5.11e-11} iterations 12 widenings 0} {i 0 j 1 value 1.6496e-10 bracket {1.6435e-10 1.6523e-10} iterations 13 widenings 0} {i 0 j 2 value 2.4349e-10 bracket {2.4288e-10 2.4376e-10} iterations 14 widenings 0} {i 1 j 0 value -1.8134e-11 bracket {-1.8744e-11 -1.7864e-11} iterations 13 widenings 0} {i 1 j 1 value 8.3787e-11 bracket {8.3177e-11 8.4057e-11} iterations 14 widenings 0} {i 1 j 2 value 1.4767e-10 bracket {1.4706e-10 1.4794e-10} iterations 12 widenings 0} {i 2 j 0 value -4.5396e-11 bracket {-4.6006e-11 -4.5126e-11} iterations 14 widenings 1} {i 2 j 1 value 5.0421e-11 bracket {4.9811e-11 5.0691e-11} iterations 12 widenings 0} {i 2 j 2 value 1.1064e-10 bracket {1.1003e-10 1.1091e-10} iterations 13 widenings 0}}
