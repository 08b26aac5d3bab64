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
| Tccq-F | 158.12 | 160.75 | 166.37 | 177.17 | 212.85 | 219.36 | 231.34 |
| Tccq-R | 159.24 | 160.09 | 162.39 | 166.89 | 175.68 | 188.02 | 206.37 |
| Tpcq-F | 287.14 | 292.45 | 303.60 | 326.21 | 375.86 | 499.19 | 821.03 |
| Tpcq-R | 272.21 | 279.47 | 296.65 | 338.96 | 447.70 | 729.87 | 1467.70 |
| Tfall | 18.39 | 22.09 | 30.89 | 52.58 | 110.37 | 269.35 | 692.39 |
| Trise | 25.98 | 33.49 | 54.06 | 111.13 | 263.90 | 664.26 | 1715.25 |

Values in picoseconds.

## Clock slew 1500 ps

| load (fF) | 0.50 | 1.31 | 3.43 | 9.00 | 23.6 | 61.8 | 162 |
|---|---|---|---|---|---|---|---|
| Tccq-F | 370.06 | 372.70 | 378.27 | 388.67 | 424.75 | 431.37 | 443.41 |
| Tccq-R | 378.11 | 379.07 | 381.47 | 386.19 | 394.93 | 407.61 | 427.04 |
| Tpcq-F | 499.25 | 504.56 | 515.70 | 538.32 | 587.99 | 711.32 | 1033.16 |
| Tpcq-R | 494.17 | 501.42 | 518.61 | 560.95 | 669.69 | 951.85 | 1689.72 |
| Tfall | 18.40 | 22.12 | 30.88 | 52.61 | 110.37 | 269.33 | 692.32 |
| Trise | 26.16 | 33.59 | 54.19 | 111.11 | 263.73 | 664.31 | 1715.27 |

Values in picoseconds.

## Reading the tables

At 10 ps, the largest change of Tccq-F between neighbouring loads is +35.7 ps, from 9.00 fF to 23.6 fF, where Tpcq-F changes by +49.7 ps. The 0.1% band is 1.8 mV at 1.80 V, so a disturbance of a few millivolts on Q ahead of its transition is enough to set Tccq.

## Method

The paper simulates its own 45 nm flip-flops in a commercial simulator with a 1 V clock of 0.1 ns edges and loads of 0.2 fF to 15.2 fF, while we simulate the kit's Magic-extracted sky130_fd_sc_hd__dfxtp_1 in ngspice with the kit's tt models at 1.80 V, straight ramps and loads up to the cell's max_capacitance. Like the paper, we take Tccq where Q first leaves its old rail by 0.1% in either direction, which is the bump against the transition where there is one. The paper's transition times span the whole output swing and ours are Liberty slews, so the two tables compare in trend rather than in value.

## Run

Made by `make table-i` on 2026-12-19 from build/char/tt/sky130_fd_sc_hd__dfxtp_1/clk_q/result.tcl.
