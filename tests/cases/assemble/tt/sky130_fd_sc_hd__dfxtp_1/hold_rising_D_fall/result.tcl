note {canned input for tests/assemble.test; plausible numbers, not a measurement}
cell sky130_fd_sc_hd__dfxtp_1
arc hold_rising_D
job hold_rising_D_fall
corner tt
kind constraint
timing_type hold_rising
related_pin CLK
pin D
edge fall
index_1 {1e-11 5e-10 1.5e-09}
index_2 {1e-11 5e-10 1.5e-09}
values {{-4.6828e-11 -2.5129e-10 -5.1781e-10} {2.4571e-11 -1.8077e-10 -4.3529e-10} {1.0318e-10 -1.1082e-10 -3.5064e-10}}
points {{i 0 j 0 value -4.6828e-11 bracket {-4.7438e-11 -4.6558e-11} iterations 12 widenings 0} {i 0 j 1 value -2.5129e-10 bracket {-2.519e-10 -2.5102e-10} iterations 13 widenings 0} {i 0 j 2 value -5.1781e-10 bracket {-5.1842e-10 -5.1754e-10} iterations 14 widenings 0} {i 1 j 0 value 2.4571e-11 bracket {2.3961e-11 2.4841e-11} iterations 13 widenings 0} {i 1 j 1 value -1.8077e-10 bracket {-1.8138e-10 -1.805e-10} iterations 14 widenings 0} {i 1 j 2 value -4.3529e-10 bracket {-4.359e-10 -4.3502e-10} iterations 12 widenings 0} {i 2 j 0 value 1.0318e-10 bracket {1.0257e-10 1.0345e-10} iterations 14 widenings 1} {i 2 j 1 value -1.1082e-10 bracket {-1.1143e-10 -1.1055e-10} iterations 12 widenings 0} {i 2 j 2 value -3.5064e-10 bracket {-3.5125e-10 -3.5037e-10} iterations 13 widenings 0}}
