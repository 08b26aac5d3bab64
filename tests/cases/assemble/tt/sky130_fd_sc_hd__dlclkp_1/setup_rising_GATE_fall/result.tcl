cell sky130_fd_sc_hd__dlclkp_1
arc setup_rising_GATE
job setup_rising_GATE_fall
corner tt
kind constraint
grid first
timing_type setup_rising
related_pin CLK
pin GATE
edge fall
first {index_1 {1e-11 5e-10 1.5e-9} index_2 {1e-11 5e-10 1.5e-9} values {{1.55718e-10 2.96956e-10 4.82825e-10} {7.1064e-11 2.12601e-10 4.00875e-10} {8.72208e-12 1.5389e-10 3.4445e-10}}}
index_1 {1e-11 5e-10 1.5e-9}
index_2 {1e-11 5e-10 1.5e-9}
values {{1.55718e-10 2.96956e-10 4.82825e-10} {7.1064e-11 2.12601e-10 4.00875e-10} {8.72208e-12 1.5389e-10 3.4445e-10}}
points {{value 1.55718e-10 bracket {1.552734375e-10 1.55859375e-10} iterations 12 widenings 0 seed {} doublings 0 fallback 0 half 3e-10 x 1e-11 y 1e-11 deck 1 values {value 1.55718e-10}} {value 2.96956e-10 bracket {2.96566e-10 2.97566e-10} iterations 12 widenings 0 seed 1.55566e-10 doublings 2 fallback 0 half 1.93e-9 x 1e-11 y 5e-10 deck 1 values {value 2.96956e-10}} {value 4.82825e-10 bracket {4.81842e-10 4.82842e-10} iterations 12 widenings 0 seed 5.858419999999999e-10 doublings 2 fallback 0 half 5.27e-9 x 1e-11 y 1.5e-9 deck 1 values {value 4.82825e-10}} {value 7.1064e-11 bracket {7.0566e-11 7.1566e-11} iterations 10 widenings 0 seed 1.55566e-10 doublings 1 fallback 0 half 1.84e-9 x 5e-10 y 1e-11 deck 1 values {value 7.1064e-11}} {value 2.12601e-10 bracket {2.120664e-10 2.1306639999999998e-10} iterations 12 widenings 0 seed 7.10664e-11 doublings 2 fallback 0 half 3.48e-9 x 5e-10 y 5e-10 deck 1 values {value 2.12601e-10}} {value 4.00875e-10 bracket {4.00342e-10 4.01342e-10} iterations 12 widenings 0 seed 5.01342e-10 doublings 2 fallback 0 half 6.81e-9 x 5e-10 y 1.5e-9 deck 1 values {value 4.00875e-10}} {value 8.72208e-12 bracket {8.616999999999987e-12 9.616999999999987e-12} iterations 12 widenings 0 seed -1.0138299999999999e-10 doublings 2 fallback 0 half 4.85e-9 x 1.5e-9 y 1e-11 deck 1 values {value 8.72208e-12}} {value 1.5389e-10 bracket {1.5311743e-10 1.5411743e-10} iterations 12 widenings 0 seed 9.117430000000001e-12 doublings 2 fallback 0 half 6.49e-9 x 1.5e-9 y 5e-10 deck 1 values {value 1.5389e-10}} {value 3.4445e-10 bracket {3.43515e-10 3.4451499999999997e-10} iterations 12 widenings 0 seed 4.48515e-10 doublings 2 fallback 0 half 9.82e-9 x 1.5e-9 y 1.5e-9 deck 1 values {value 3.4445e-10}}}
decks 1
finished 1797796749
