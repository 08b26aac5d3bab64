note {canned input for tests/assemble.test; plausible numbers, not a measurement}
cell sky130_fd_sc_hd__dfxtp_1
arc setup_rising_D
job setup_rising_D_fall
corner tt
kind constraint
timing_type setup_rising
related_pin CLK
pin D
edge fall
index_1 {1e-11 5e-10 1.5e-09}
index_2 {1e-11 5e-10 1.5e-09}
values {{1.234e-10 3.1876e-10 6.2068e-10} {-1.0809e-11 1.9975e-10 4.9801e-10} {-9.6665e-11 1.0902e-10 4.0361e-10}}
points {{i 0 j 0 value 1.234e-10 bracket {1.2279e-10 1.2367e-10} iterations 12 widenings 0} {i 0 j 1 value 3.1876e-10 bracket {3.1815e-10 3.1903e-10} iterations 13 widenings 0} {i 0 j 2 value 6.2068e-10 bracket {6.2007e-10 6.2095e-10} iterations 14 widenings 0} {i 1 j 0 value -1.0809e-11 bracket {-1.1419e-11 -1.0539e-11} iterations 13 widenings 0} {i 1 j 1 value 1.9975e-10 bracket {1.9914e-10 2.0002e-10} iterations 14 widenings 0} {i 1 j 2 value 4.9801e-10 bracket {4.974e-10 4.9828e-10} iterations 12 widenings 0} {i 2 j 0 value -9.6665e-11 bracket {-9.7275e-11 -9.6395e-11} iterations 14 widenings 1} {i 2 j 1 value 1.0902e-10 bracket {1.0841e-10 1.0929e-10} iterations 12 widenings 0} {i 2 j 2 value 4.0361e-10 bracket {4.03e-10 4.0388e-10} iterations 13 widenings 0}}
