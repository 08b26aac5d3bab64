# Clock-to-Q figures of sky130_fd_sc_hd__dfxtp_1 laid out as Table I

We lay out the CLK to Q figures of sky130_fd_sc_hd__dfxtp_1 at tt in the form of Table I of "A Comparison on Different Layout Topologies for Volatile Dynamic Flip-Flops' Feedback Branch" (section IV), one row per figure and one column per output load. The figures come from the clk_q delay deck run on the extracted layout.

| row | our figure |
|---|---|
| Tccq-F, Tccq-R | clock at 50% to Q first leaving its old rail by 0.1% of the swing, Q falling and rising |
| Tpcq-F, Tpcq-R | cell_fall and cell_rise, clock at 50% to Q at 50% |
| Tfall, Trise | fall_transition and rise_transition, Q from 20% to 80% divided by the slew derate |

## Clock slew 10 ps

| load (fF) | 0.50 | 1.31 | 3.43 | 9.00 | 23.6 | 61.8 | 162 |
|---|---|---|---|---|---|---|---|
| Tccq-F | 157.10 | 159.84 | 165.94 | 176.85 | 274.02 | 275.34 | 277.37 |
| Tccq-R | 246.54 | 247.86 | 250.08 | 253.08 | 256.07 | 258.56 | 261.40 |
| Tpcq-F | 286.90 | 292.20 | 303.31 | 325.89 | 375.51 | 498.80 | 820.68 |
| Tpcq-R | 271.98 | 279.20 | 296.33 | 338.69 | 447.41 | 729.62 | 1467.47 |
| Tfall | 18.33 | 22.07 | 30.82 | 52.50 | 110.27 | 269.13 | 692.11 |
| Trise | 25.64 | 33.21 | 53.85 | 110.85 | 263.34 | 664.10 | 1715.19 |

Values in picoseconds.

## Clock slew 1500 ps

| load (fF) | 0.50 | 1.31 | 3.43 | 9.00 | 23.6 | 61.8 | 162 |
|---|---|---|---|---|---|---|---|
| Tccq-F | 369.60 | 372.29 | 378.13 | 388.56 | 486.31 | 487.60 | 489.65 |
| Tccq-R | 468.20 | 469.53 | 471.77 | 474.79 | 477.84 | 480.43 | 483.35 |
| Tpcq-F | 499.20 | 504.50 | 515.61 | 538.20 | 587.83 | 711.11 | 1032.99 |
| Tpcq-R | 494.06 | 501.30 | 518.44 | 560.78 | 669.48 | 951.72 | 1689.60 |
| Tfall | 18.39 | 22.04 | 30.83 | 52.51 | 110.28 | 269.13 | 692.10 |
| Trise | 25.83 | 33.34 | 53.94 | 110.87 | 263.34 | 664.10 | 1715.20 |

Values in picoseconds.

## Reading the tables

At 10 ps, the largest change of Tccq-F between neighbouring loads is +97.2 ps, from 9.00 fF to 23.6 fF, where Tpcq-F changes by +49.6 ps. The 0.1% band is 1.8 mV at 1.80 V, so a disturbance of a few millivolts on Q ahead of its transition is enough to set Tccq.

## Method

The paper simulates its own 45 nm flip-flops in a commercial simulator with a 1 V clock of 0.1 ns edges and loads of 0.2 fF to 15.2 fF, while we simulate the kit's Magic-extracted sky130_fd_sc_hd__dfxtp_1 in ngspice with the kit's tt models at 1.80 V, straight ramps and loads up to the cell's max_capacitance. The paper takes Tccq-F where Q first rises by 0.1% in the bump before it falls, and its transition times span the whole output swing. Our Tccq is taken in the direction of the transition and our transitions are Liberty slews, so the two tables compare in trend rather than in value.

## Run

Made by `make table-i` on 2026-12-19 from build/char/tt/sky130_fd_sc_hd__dfxtp_1/clk_q/result.tcl.
