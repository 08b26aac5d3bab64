note {canned input for tests/assemble.test; plausible numbers, not a measurement}
cell sky130_fd_sc_hd__dfxtp_1
arc hold_rising_D
job hold_rising_D_rise
corner tt
kind constraint
timing_type hold_rising
related_pin CLK
pin D
edge rise
index_1 {1e-11 5e-10 1.5e-09}
index_2 {1e-11 5e-10 1.5e-09}
values {{-2.8518e-11 -1.3166e-10 -1.8578e-10} {3.6541e-11 -6.6925e-11 -1.2287e-10} {6.2704e-11 -4.1237e-11 -1.0115e-10}}
points {{i 0 j 0 value -2.8518e-11 bracket {-2.9128e-11 -2.8248e-11} iterations 12 widenings 0} {i 0 j 1 value -1.3166e-10 bracket {-1.3227e-10 -1.3139e-10} iterations 13 widenings 0} {i 0 j 2 value -1.8578e-10 bracket {-1.8639e-10 -1.8551e-10} iterations 14 widenings 0} {i 1 j 0 value 3.6541e-11 bracket {3.5931e-11 3.6811e-11} iterations 13 widenings 0} {i 1 j 1 value -6.6925e-11 bracket {-6.7535e-11 -6.6655e-11} iterations 14 widenings 0} {i 1 j 2 value -1.2287e-10 bracket {-1.2348e-10 -1.226e-10} iterations 12 widenings 0} {i 2 j 0 value 6.2704e-11 bracket {6.2094e-11 6.2974e-11} iterations 14 widenings 1} {i 2 j 1 value -4.1237e-11 bracket {-4.1847e-11 -4.0967e-11} iterations 12 widenings 0} {i 2 j 2 value -1.0115e-10 bracket {-1.0176e-10 -1.0088e-10} iterations 13 widenings 0}}
