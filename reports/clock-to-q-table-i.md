# Clock-to-Q figures of sky130_fd_sc_hd__dfxtp_1 laid out as Table I

We lay out the CLK to Q figures of sky130_fd_sc_hd__dfxtp_1 at tt in the form of Table I of "A Comparison on Different Layout Topologies for Volatile Dynamic Flip-Flops' Feedback Branch" (section IV), one row per figure and one column per output load. The figures come from the clk_q delay deck run on the extracted layout, each device with the sa, sb and sd of the kit's CDL.

| row | our figure |
|---|---|
| Tccq-F, Tccq-R | clock at 50% to Q first leaving its old rail by 0.1% of the swing, Q falling and rising |
| Tpcq-F, Tpcq-R | cell_fall and cell_rise, clock at 50% to Q at 50% |
| Tfall, Trise | fall_transition and rise_transition, Q from 20% to 80% divided by the slew derate |

## Clock slew 10 ps

| load (fF) | 0.50 | 1.31 | 3.43 | 9.00 | 23.6 | 61.8 | 162 |
|---|---|---|---|---|---|---|---|
| Tccq-F | 151.95 | 154.38 | 159.78 | 171.02 | 203.08 | 209.61 | 220.93 |
| Tccq-R | 155.40 | 156.35 | 158.50 | 163.24 | 171.80 | 183.93 | 201.55 |
| Tpcq-F | 275.28 | 280.49 | 291.65 | 314.78 | 366.83 | 497.80 | 840.06 |
| Tpcq-R | 263.21 | 269.77 | 284.96 | 321.71 | 415.65 | 659.26 | 1296.33 |
| Tfall | 17.78 | 21.61 | 30.85 | 53.93 | 115.95 | 285.68 | 735.18 |
| Trise | 24.28 | 30.64 | 48.23 | 97.54 | 230.73 | 579.96 | 1497.03 |

Values in picoseconds.

## Clock slew 1500 ps

| load (fF) | 0.50 | 1.31 | 3.43 | 9.00 | 23.6 | 61.8 | 162 |
|---|---|---|---|---|---|---|---|
| Tccq-F | 405.00 | 407.64 | 413.00 | 424.46 | 457.08 | 463.69 | 475.05 |
| Tccq-R | 416.10 | 417.12 | 419.52 | 424.10 | 433.03 | 445.55 | 464.33 |
| Tpcq-F | 529.49 | 534.74 | 545.91 | 569.03 | 621.06 | 752.05 | 1094.34 |
| Tpcq-R | 527.30 | 533.94 | 549.15 | 585.82 | 679.77 | 923.40 | 1560.53 |
| Tfall | 17.79 | 21.64 | 30.87 | 53.92 | 115.96 | 285.68 | 735.14 |
| Trise | 24.56 | 30.89 | 48.35 | 97.56 | 230.72 | 579.91 | 1497.04 |

Values in picoseconds.

## Reading the tables

At 10 ps, the largest change of Tccq-F between neighbouring loads is +32.1 ps, from 9.00 fF to 23.6 fF, where Tpcq-F changes by +52.1 ps. The 0.1% band is 1.8 mV at 1.80 V, so a disturbance of a few millivolts on Q ahead of its transition is enough to set Tccq.

## Method

The paper simulates its own 45 nm flip-flops in a commercial simulator with a 1 V clock of 0.1 ns edges and loads of 0.2 fF to 15.2 fF, while we simulate the kit's Magic-extracted sky130_fd_sc_hd__dfxtp_1 in ngspice with the kit's tt models at 1.80 V, straight ramps and loads up to the cell's max_capacitance. Like the paper, we take Tccq where Q first leaves its old rail by 0.1% in either direction, which is the bump against the transition where there is one. The paper's transition times span the whole output swing and ours are Liberty slews, so the two tables compare in trend rather than in value.

## Run

Made by `make table-i` on 2026-12-20 from build/char/tt/sky130_fd_sc_hd__dfxtp_1/clk_q/result.tcl.
