cell sky130_fd_sc_hd__dlclkp_1
arc hold_rising_GATE
job hold_rising_GATE_rise
corner tt
kind constraint
grid first
timing_type hold_rising
related_pin CLK
pin GATE
edge rise
first {index_1 {1e-11 5e-10 1.5e-9} index_2 {1e-11 5e-10 1.5e-9} values {{-1.22696e-12 -1.70553e-10 -2.67673e-10} {-1.15617e-11 -1.12062e-10 -1.99664e-10} {-9.4915e-12 -1.04991e-10 -1.85389e-10}}}
index_1 {1e-11 5e-10 1.5e-9}
index_2 {1e-11 5e-10 1.5e-9}
values {{-1.22696e-12 -1.70553e-10 -2.67673e-10} {-1.15617e-11 -1.12062e-10 -1.99664e-10} {-9.4915e-12 -1.04991e-10 -1.85389e-10}}
points {{value -1.22696e-12 bracket {-1.7578125e-12 -1.171875e-12} iterations 12 widenings 0 seed {} doublings 0 fallback 0 half 3e-10 x 1e-11 y 1e-11 deck 1 values {value -1.22696e-12}} {value -1.70553e-10 bracket {-1.7146484e-10 -1.7046484e-10} iterations 12 widenings 0 seed -1.4648399999999998e-12 doublings 2 fallback 0 half 1.93e-9 x 1e-11 y 5e-10 deck 1 values {value -1.70553e-10}} {value -2.67673e-10 bracket {-2.68260498046875e-10 -2.676171875e-10} iterations 20 widenings 0 seed -5.16883e-10 doublings 2 fallback 1 half 5.27e-9 x 1e-11 y 1.5e-9 deck 1 values {value -2.67673e-10}} {value -1.15617e-11 bracket {-1.2464840000000002e-11 -1.1464840000000002e-11} iterations 8 widenings 0 seed -1.4648399999999998e-12 doublings 0 fallback 0 half 1.84e-9 x 5e-10 y 1e-11 deck 1 values {value -1.15617e-11}} {value -1.12062e-10 bracket {-1.129648e-10 -1.119648e-10} iterations 12 widenings 0 seed -1.19648e-11 doublings 2 fallback 0 half 3.48e-9 x 5e-10 y 5e-10 deck 1 values {value -1.12062e-10}} {value -1.99664e-10 bracket {-2.00567e-10 -1.9956700000000002e-10} iterations 12 widenings 0 seed -3.17567e-10 doublings 2 fallback 0 half 6.81e-9 x 5e-10 y 1.5e-9 deck 1 values {value -1.99664e-10}} {value -9.4915e-12 bracket {-1.0393399999999999e-11 -9.393399999999999e-12} iterations 8 widenings 0 seed -3.33934e-11 doublings 0 fallback 0 half 4.85e-9 x 1.5e-9 y 1e-11 deck 1 values {value -9.4915e-12}} {value -1.04991e-10 bracket {-1.0589341999999999e-10 -1.0489342e-10} iterations 10 widenings 0 seed -9.893420000000001e-12 doublings 1 fallback 0 half 6.49e-9 x 1.5e-9 y 5e-10 deck 1 values {value -1.04991e-10}} {value -1.85389e-10 bracket {-1.86291e-10 -1.85291e-10} iterations 12 widenings 0 seed -3.00291e-10 doublings 2 fallback 0 half 9.82e-9 x 1.5e-9 y 1.5e-9 deck 1 values {value -1.85389e-10}}}
decks 1
finished 1797796811
