cell sky130_fd_sc_hd__dlclkp_1
arc setup_rising_GATE
job setup_rising_GATE_rise
corner tt
kind constraint
grid first
timing_type setup_rising
related_pin CLK
pin GATE
edge rise
first {index_1 {1e-11 5e-10 1.5e-9} index_2 {1e-11 5e-10 1.5e-9} values {{2.65461e-11 2.61739e-10 3.69549e-10} {8.58734e-11 1.99605e-10 3.00974e-10} {1.39395e-10 2.48776e-10 3.47094e-10}}}
index_1 {1e-11 5e-10 1.5e-9}
index_2 {1e-11 5e-10 1.5e-9}
values {{2.65461e-11 2.61739e-10 3.69549e-10} {8.58734e-11 1.99605e-10 3.00974e-10} {1.39395e-10 2.48776e-10 3.47094e-10}}
points {{value 2.65461e-11 bracket {2.63671875e-11 2.6953125e-11} iterations 12 widenings 0 seed {} doublings 0 fallback 0 half 3e-10 x 1e-11 y 1e-11 deck 1 values {value 2.65461e-11}} {value 2.61739e-10 bracket {2.610400390625e-10 2.61982421875e-10} iterations 18 widenings 0 seed 2.66602e-11 doublings 2 fallback 1 half 1.93e-9 x 1e-11 y 5e-10 deck 1 values {value 2.61739e-10}} {value 3.69549e-10 bracket {3.6926025390625e-10 3.69903564453125e-10} iterations 20 widenings 0 seed 7.40799e-10 doublings 2 fallback 1 half 5.27e-9 x 1e-11 y 1.5e-9 deck 1 values {value 3.69549e-10}} {value 8.58734e-11 bracket {8.56602e-11 8.66602e-11} iterations 10 widenings 0 seed 2.66602e-11 doublings 1 fallback 0 half 1.84e-9 x 5e-10 y 1e-11 deck 1 values {value 8.58734e-11}} {value 1.99605e-10 bracket {1.9916020000000003e-10 2.0016020000000002e-10} iterations 12 widenings 0 seed 8.61602e-11 doublings 2 fallback 0 half 3.48e-9 x 5e-10 y 5e-10 deck 1 values {value 1.99605e-10}} {value 3.00974e-10 bracket {3.00293e-10 3.01293e-10} iterations 12 widenings 0 seed 4.31293e-10 doublings 2 fallback 0 half 6.81e-9 x 5e-10 y 1.5e-9 deck 1 values {value 3.00974e-10}} {value 1.39395e-10 bracket {1.38589e-10 1.39589e-10} iterations 10 widenings 0 seed 2.07589e-10 doublings 1 fallback 0 half 4.85e-9 x 1.5e-9 y 1e-11 deck 1 values {value 1.39395e-10}} {value 2.48776e-10 bracket {2.48089e-10 2.49089e-10} iterations 12 widenings 0 seed 1.39089e-10 doublings 2 fallback 0 half 6.49e-9 x 1.5e-9 y 5e-10 deck 1 values {value 2.48776e-10}} {value 3.47094e-10 bracket {3.4705799999999997e-10 3.4805799999999997e-10} iterations 12 widenings 0 seed 4.72058e-10 doublings 2 fallback 0 half 9.82e-9 x 1.5e-9 y 1.5e-9 deck 1 values {value 3.47094e-10}}}
decks 1
finished 1797796756
