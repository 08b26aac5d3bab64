cell sky130_fd_sc_hd__dlclkp_1
arc hold_rising_GATE
job hold_rising_GATE_fall
corner tt
kind constraint
grid first
timing_type hold_rising
related_pin CLK
pin GATE
edge fall
first {index_1 {1e-11 5e-10 1.5e-9} index_2 {1e-11 5e-10 1.5e-9} values {{-1.30078e-10 -2.73371e-10 -4.54397e-10} {-1.53711e-11 -1.58871e-10 -3.54228e-10} {5.78024e-11 -8.66976e-11 -2.80096e-10}}}
index_1 {1e-11 5e-10 1.5e-9}
index_2 {1e-11 5e-10 1.5e-9}
values {{-1.30078e-10 -2.73371e-10 -4.54397e-10} {-1.53711e-11 -1.58871e-10 -3.54228e-10} {5.78024e-11 -8.66976e-11 -2.80096e-10}}
points {{value -1.30078e-10 bracket {-1.306640625e-10 -1.30078125e-10} iterations 12 widenings 0 seed {} doublings 0 fallback 0 half 3e-10 x 1e-11 y 1e-11 deck 1 values {value -1.30078e-10}} {value -2.73371e-10 bracket {-2.7437099999999996e-10 -2.7337099999999997e-10} iterations 12 widenings 0 seed -1.3037100000000002e-10 doublings 2 fallback 0 half 1.93e-9 x 1e-11 y 5e-10 deck 1 values {value -2.73371e-10}} {value -4.54397e-10 bracket {-4.547279999999999e-10 -4.537279999999999e-10} iterations 12 widenings 0 seed -5.667279999999999e-10 doublings 2 fallback 0 half 5.27e-9 x 1e-11 y 1.5e-9 deck 1 values {value -4.54397e-10}} {value -1.53711e-11 bracket {-1.637100000000001e-11 -1.537100000000001e-11} iterations 12 widenings 0 seed -1.3037100000000002e-10 doublings 2 fallback 0 half 1.84e-9 x 5e-10 y 1e-11 deck 1 values {value -1.53711e-11}} {value -1.58871e-10 bracket {-1.598711e-10 -1.588711e-10} iterations 12 widenings 0 seed -1.58711e-11 doublings 2 fallback 0 half 3.48e-9 x 5e-10 y 5e-10 deck 1 values {value -1.58871e-10}} {value -3.54228e-10 bracket {-3.55228e-10 -3.54228e-10} iterations 12 widenings 0 seed -4.52228e-10 doublings 2 fallback 0 half 6.81e-9 x 5e-10 y 1.5e-9 deck 1 values {value -3.54228e-10}} {value 5.78024e-11 bracket {5.680199999999999e-11 5.780199999999999e-11} iterations 12 widenings 0 seed 2.1780199999999998e-10 doublings 2 fallback 0 half 4.85e-9 x 1.5e-9 y 1e-11 deck 1 values {value 5.78024e-11}} {value -8.66976e-11 bracket {-8.769759999999999e-11 -8.669759999999999e-11} iterations 12 widenings 0 seed 5.7302399999999995e-11 doublings 2 fallback 0 half 6.49e-9 x 1.5e-9 y 5e-10 deck 1 values {value -8.66976e-11}} {value -2.80096e-10 bracket {-2.81096e-10 -2.80096e-10} iterations 12 widenings 0 seed -3.82096e-10 doublings 2 fallback 0 half 9.82e-9 x 1.5e-9 y 1.5e-9 deck 1 values {value -2.80096e-10}}}
decks 1
finished 1797796805
