# Index refinement of sky130_fd_sc_hd__edfxtp_1 at tt

`make lib` measures every table on its first grid (3 by 3 for constraints, 7 by 7 for delays) and then on candidate lines at the midpoints of its intervals. A line joins the table when one of its points lies more than 1.0 ps (constraints) or 2.5% (delays) from the table interpolated without it. The axes alternate until no line joins, and each first interval is split at most twice. Where a second split joins, the midpoints beside it are measured as check lines, which never join, and a check point off by more than the bound is a miss at the cap. Dropped and check lines count as seen, so the sweep never takes a point on them.

Made by `make refinement-report` from liberty/tt/refinement/sky130_fd_sc_hd__edfxtp_1.tcl, written by `make lib` from results that finished between 2026-12-20 18:07 UTC and 2026-12-20 18:56 UTC. The sweep section lists 0 points.

## Grids

Transients are counted from the iteration lines of the decks, without the settling run of each row.

| job | tables | first grid | final grid | measured points | decks | transients | transients per point | miss |
|---|---|---|---|---|---|---|---|---|
| clk_q | cell_rise, cell_fall, rise_transition, fall_transition | 7 by 7 | 7 by 7 | 133 | 3 | 133 | 1.0 | none |
| setup_rising_D_rise | rise_constraint | 3 by 3 | 9 by 8 | 199 | 7 | 1627 | 8.2 | 5.54 ps at 344.0 ps |
| setup_rising_D_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1439 | 8.2 | 4.52 ps at 344.0 ps |
| hold_rising_D_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 10 | 1441 | 8.2 | 5.65 ps at 344.0 ps |
| hold_rising_D_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1441 | 8.2 | 4.06 ps at 344.0 ps |
| setup_rising_DE_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 16 | 2882 | 16.4 | 5.30 ps at 344.0 ps |
| setup_rising_DE_fall | fall_constraint | 3 by 3 | 9 by 9 | 225 | 14 | 3664 | 16.3 | 7.14 ps at 344.0 ps |
| hold_rising_DE_rise | rise_constraint | 3 by 3 | 8 by 9 | 199 | 16 | 3250 | 16.3 | 9.73 ps at 344.0 ps |
| hold_rising_DE_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 16 | 2880 | 16.4 | 5.69 ps at 1125.0 ps |

## Candidate lines

Residuals are the largest over each line's points, against the table without the line.

| job | axis | position | level | round | status | largest residual | at |
|---|---|---|---|---|---|---|---|
| clk_q | input slew | 16.5 ps | 1 | 1 | dropped | 0.38% | 16.5 ps, 1.32 fF |
| clk_q | input slew | 38.1 ps | 1 | 1 | dropped | 0.23% | 38.1 ps, 1.32 fF |
| clk_q | input slew | 87.8 ps | 1 | 1 | dropped | 0.19% | 87.8 ps, 1.32 fF |
| clk_q | input slew | 202.4 ps | 1 | 1 | dropped | 0.56% | 202.4 ps, 1.32 fF |
| clk_q | input slew | 466.5 ps | 1 | 1 | dropped | 1.06% | 466.5 ps, 0.5 fF |
| clk_q | input slew | 1075.4 ps | 1 | 1 | dropped | 1.44% | 1075.4 ps, 0.5 fF |
| clk_q | load | 0.911 fF | 1 | 2 | dropped | 0.37% | 1500.0 ps, 0.911 fF |
| clk_q | load | 2.41 fF | 1 | 2 | dropped | 0.81% | 10.0 ps, 2.41 fF |
| clk_q | load | 6.38 fF | 1 | 2 | dropped | 1.18% | 23.1 ps, 6.38 fF |
| clk_q | load | 16.9 fF | 1 | 2 | dropped | 1.80% | 122.5 ps, 16.9 fF |
| clk_q | load | 44.6 fF | 1 | 2 | dropped | 0.91% | 10.0 ps, 44.6 fF |
| clk_q | load | 118 fF | 1 | 2 | dropped | 0.85% | 10.0 ps, 118 fF |
| setup_rising_D_rise | clock slew | 18.3 ps | 3 | 5 | check | 0.11 ps | 18.3 ps, 188.0 ps |
| setup_rising_D_rise | clock slew | 26.6 ps | 2 | 3 | joined | 1.02 ps | 26.6 ps, 10.0 ps |
| setup_rising_D_rise | clock slew | 48.7 ps | 3 | 5 | check | 0.60 ps | 48.7 ps, 188.0 ps |
| setup_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 11.08 ps | 70.7 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.11 ps | 129.4 ps, 1250.0 ps |
| setup_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 9.27 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 2.68 ps | 344.0 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.79 ps | 625.0 ps, 1250.0 ps |
| setup_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.33 ps | 750.0 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.50 ps | 875.0 ps, 750.0 ps |
| setup_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 6.42 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.30 ps | 1125.0 ps, 750.0 ps |
| setup_rising_D_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.10 ps | 1250.0 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.25 ps | 1375.0 ps, 750.0 ps |
| setup_rising_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.07 ps | 26.6 ps, 26.6 ps |
| setup_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 2.65 ps | 1000.0 ps, 70.7 ps |
| setup_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 0.11 ps | 188.0 ps, 129.4 ps |
| setup_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 5.92 ps | 1000.0 ps, 188.0 ps |
| setup_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 5.54 ps | 500.0 ps, 344.0 ps |
| setup_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.69 ps | 10.0 ps, 625.0 ps |
| setup_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 5.44 ps | 10.0 ps, 750.0 ps |
| setup_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 1.04 ps | 10.0 ps, 875.0 ps |
| setup_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 15.24 ps | 10.0 ps, 1000.0 ps |
| setup_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.77 ps | 1250.0 ps, 1125.0 ps |
| setup_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.62 ps | 10.0 ps, 1250.0 ps |
| setup_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.63 ps | 1500.0 ps, 1375.0 ps |
| setup_rising_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.41 ps | 26.6 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 9.99 ps | 70.7 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 2.28 ps | 129.4 ps, 188.0 ps |
| setup_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 12.94 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.52 ps | 344.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.20 ps | 625.0 ps, 1250.0 ps |
| setup_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 3.85 ps | 750.0 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.90 ps | 875.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 11.25 ps | 1000.0 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.70 ps | 1125.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 2.05 ps | 1250.0 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.45 ps | 1375.0 ps, 750.0 ps |
| setup_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.52 ps | 750.0 ps, 26.6 ps |
| setup_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 3.35 ps | 500.0 ps, 70.7 ps |
| setup_rising_D_fall | data slew | 129.4 ps | 3 | 6 | check | 0.58 ps | 750.0 ps, 129.4 ps |
| setup_rising_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 2.17 ps | 750.0 ps, 188.0 ps |
| setup_rising_D_fall | data slew | 344.0 ps | 3 | 6 | check | 0.51 ps | 1500.0 ps, 344.0 ps |
| setup_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 1.91 ps | 70.7 ps, 625.0 ps |
| setup_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 6.91 ps | 10.0 ps, 750.0 ps |
| setup_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.40 ps | 1500.0 ps, 875.0 ps |
| setup_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 19.03 ps | 70.7 ps, 1000.0 ps |
| setup_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 1.04 ps | 188.0 ps, 1125.0 ps |
| setup_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 3.26 ps | 10.0 ps, 1250.0 ps |
| setup_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.75 ps | 1000.0 ps, 1375.0 ps |
| hold_rising_D_rise | clock slew | 18.3 ps | 3 | 7 | check | 0.19 ps | 18.3 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 26.6 ps | 2 | 5 | joined | 1.03 ps | 26.6 ps, 188.0 ps |
| hold_rising_D_rise | clock slew | 48.7 ps | 3 | 7 | check | 0.53 ps | 48.7 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 9.88 ps | 70.7 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 1.61 ps | 129.4 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 6.60 ps | 188.0 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 2.48 ps | 344.0 ps, 188.0 ps |
| hold_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.68 ps | 625.0 ps, 70.7 ps |
| hold_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.03 ps | 750.0 ps, 10.0 ps |
| hold_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.45 ps | 875.0 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 5.75 ps | 1000.0 ps, 10.0 ps |
| hold_rising_D_rise | clock slew | 1250.0 ps | 2 | 5 | dropped | 1.00 ps | 1250.0 ps, 500.0 ps |
| hold_rising_D_rise | data slew | 26.6 ps | 2 | 6 | dropped | 0.77 ps | 10.0 ps, 26.6 ps |
| hold_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 6.29 ps | 10.0 ps, 70.7 ps |
| hold_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 0.49 ps | 10.0 ps, 129.4 ps |
| hold_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 7.80 ps | 10.0 ps, 188.0 ps |
| hold_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 5.65 ps | 26.6 ps, 344.0 ps |
| hold_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.66 ps | 26.6 ps, 625.0 ps |
| hold_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 5.25 ps | 70.7 ps, 750.0 ps |
| hold_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 1.09 ps | 70.7 ps, 875.0 ps |
| hold_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 14.38 ps | 10.0 ps, 1000.0 ps |
| hold_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.71 ps | 500.0 ps, 1125.0 ps |
| hold_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.53 ps | 188.0 ps, 1250.0 ps |
| hold_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.54 ps | 500.0 ps, 1375.0 ps |
| hold_rising_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.82 ps | 26.6 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 7.28 ps | 70.7 ps, 1500.0 ps |
| hold_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 0.89 ps | 129.4 ps, 1500.0 ps |
| hold_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 7.87 ps | 188.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.06 ps | 344.0 ps, 188.0 ps |
| hold_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.13 ps | 625.0 ps, 188.0 ps |
| hold_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 3.62 ps | 750.0 ps, 500.0 ps |
| hold_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.78 ps | 875.0 ps, 188.0 ps |
| hold_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 9.97 ps | 1000.0 ps, 500.0 ps |
| hold_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.67 ps | 1125.0 ps, 1000.0 ps |
| hold_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.79 ps | 1250.0 ps, 1500.0 ps |
| hold_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.51 ps | 1375.0 ps, 1000.0 ps |
| hold_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.58 ps | 10.0 ps, 26.6 ps |
| hold_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 3.62 ps | 500.0 ps, 70.7 ps |
| hold_rising_D_fall | data slew | 129.4 ps | 3 | 6 | check | 0.68 ps | 500.0 ps, 129.4 ps |
| hold_rising_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 1.69 ps | 10.0 ps, 188.0 ps |
| hold_rising_D_fall | data slew | 344.0 ps | 3 | 6 | check | 1.14 ps | 750.0 ps, 344.0 ps |
| hold_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 2.20 ps | 188.0 ps, 625.0 ps |
| hold_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 6.77 ps | 10.0 ps, 750.0 ps |
| hold_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.37 ps | 500.0 ps, 875.0 ps |
| hold_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 19.09 ps | 10.0 ps, 1000.0 ps |
| hold_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 1.05 ps | 188.0 ps, 1125.0 ps |
| hold_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 3.34 ps | 10.0 ps, 1250.0 ps |
| hold_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.83 ps | 1250.0 ps, 1375.0 ps |
| setup_rising_DE_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.42 ps | 26.6 ps, 10.0 ps |
| setup_rising_DE_rise | clock slew | 70.7 ps | 1 | 1 | joined | 10.10 ps | 70.7 ps, 1500.0 ps |
| setup_rising_DE_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.33 ps | 129.4 ps, 750.0 ps |
| setup_rising_DE_rise | clock slew | 188.0 ps | 2 | 3 | joined | 13.73 ps | 188.0 ps, 1500.0 ps |
| setup_rising_DE_rise | clock slew | 344.0 ps | 3 | 5 | check | 5.30 ps | 344.0 ps, 1500.0 ps |
| setup_rising_DE_rise | clock slew | 625.0 ps | 3 | 5 | check | 3.29 ps | 625.0 ps, 1250.0 ps |
| setup_rising_DE_rise | clock slew | 750.0 ps | 2 | 3 | joined | 4.86 ps | 750.0 ps, 1000.0 ps |
| setup_rising_DE_rise | clock slew | 875.0 ps | 3 | 5 | check | 2.00 ps | 875.0 ps, 1000.0 ps |
| setup_rising_DE_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 10.93 ps | 1000.0 ps, 500.0 ps |
| setup_rising_DE_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.61 ps | 1125.0 ps, 750.0 ps |
| setup_rising_DE_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 2.01 ps | 1250.0 ps, 70.7 ps |
| setup_rising_DE_rise | clock slew | 1375.0 ps | 3 | 5 | check | 2.30 ps | 1375.0 ps, 750.0 ps |
| setup_rising_DE_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.20 ps | 10.0 ps, 26.6 ps |
| setup_rising_DE_rise | data slew | 70.7 ps | 1 | 2 | joined | 11.17 ps | 10.0 ps, 70.7 ps |
| setup_rising_DE_rise | data slew | 129.4 ps | 3 | 6 | check | 2.18 ps | 1250.0 ps, 129.4 ps |
| setup_rising_DE_rise | data slew | 188.0 ps | 2 | 4 | joined | 10.29 ps | 10.0 ps, 188.0 ps |
| setup_rising_DE_rise | data slew | 344.0 ps | 3 | 6 | check | 3.63 ps | 1250.0 ps, 344.0 ps |
| setup_rising_DE_rise | data slew | 625.0 ps | 3 | 6 | check | 4.43 ps | 1500.0 ps, 625.0 ps |
| setup_rising_DE_rise | data slew | 750.0 ps | 2 | 4 | joined | 6.92 ps | 1250.0 ps, 750.0 ps |
| setup_rising_DE_rise | data slew | 875.0 ps | 3 | 6 | check | 1.32 ps | 1250.0 ps, 875.0 ps |
| setup_rising_DE_rise | data slew | 1000.0 ps | 1 | 2 | joined | 12.19 ps | 1000.0 ps, 1000.0 ps |
| setup_rising_DE_rise | data slew | 1125.0 ps | 3 | 6 | check | 1.79 ps | 750.0 ps, 1125.0 ps |
| setup_rising_DE_rise | data slew | 1250.0 ps | 2 | 4 | joined | 6.68 ps | 750.0 ps, 1250.0 ps |
| setup_rising_DE_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.72 ps | 500.0 ps, 1375.0 ps |
| setup_rising_DE_fall | clock slew | 18.3 ps | 3 | 5 | check | 0.10 ps | 18.3 ps, 500.0 ps |
| setup_rising_DE_fall | clock slew | 26.6 ps | 2 | 3 | joined | 1.10 ps | 26.6 ps, 500.0 ps |
| setup_rising_DE_fall | clock slew | 48.7 ps | 3 | 5 | check | 1.10 ps | 48.7 ps, 1000.0 ps |
| setup_rising_DE_fall | clock slew | 70.7 ps | 1 | 1 | joined | 10.17 ps | 70.7 ps, 10.0 ps |
| setup_rising_DE_fall | clock slew | 129.4 ps | 3 | 5 | check | 4.17 ps | 129.4 ps, 188.0 ps |
| setup_rising_DE_fall | clock slew | 188.0 ps | 2 | 3 | joined | 18.07 ps | 188.0 ps, 10.0 ps |
| setup_rising_DE_fall | clock slew | 344.0 ps | 3 | 5 | check | 7.14 ps | 344.0 ps, 500.0 ps |
| setup_rising_DE_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.97 ps | 625.0 ps, 750.0 ps |
| setup_rising_DE_fall | clock slew | 750.0 ps | 2 | 3 | joined | 8.55 ps | 750.0 ps, 1000.0 ps |
| setup_rising_DE_fall | clock slew | 875.0 ps | 3 | 5 | check | 4.45 ps | 875.0 ps, 1000.0 ps |
| setup_rising_DE_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 10.10 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_DE_fall | clock slew | 1125.0 ps | 3 | 5 | check | 1.10 ps | 1125.0 ps, 1500.0 ps |
| setup_rising_DE_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 2.10 ps | 1250.0 ps, 1500.0 ps |
| setup_rising_DE_fall | clock slew | 1375.0 ps | 3 | 5 | check | 1.10 ps | 1375.0 ps, 26.6 ps |
| setup_rising_DE_fall | data slew | 18.3 ps | 3 | 6 | check | 0.10 ps | 26.6 ps, 18.3 ps |
| setup_rising_DE_fall | data slew | 26.6 ps | 2 | 4 | joined | 1.10 ps | 500.0 ps, 26.6 ps |
| setup_rising_DE_fall | data slew | 48.7 ps | 3 | 6 | check | 1.10 ps | 1500.0 ps, 48.7 ps |
| setup_rising_DE_fall | data slew | 70.7 ps | 1 | 2 | joined | 5.90 ps | 1500.0 ps, 70.7 ps |
| setup_rising_DE_fall | data slew | 129.4 ps | 3 | 6 | check | 1.90 ps | 1000.0 ps, 129.4 ps |
| setup_rising_DE_fall | data slew | 188.0 ps | 2 | 4 | joined | 11.90 ps | 500.0 ps, 188.0 ps |
| setup_rising_DE_fall | data slew | 344.0 ps | 3 | 6 | check | 4.90 ps | 750.0 ps, 344.0 ps |
| setup_rising_DE_fall | data slew | 625.0 ps | 3 | 6 | check | 1.03 ps | 500.0 ps, 625.0 ps |
| setup_rising_DE_fall | data slew | 750.0 ps | 2 | 4 | joined | 7.51 ps | 500.0 ps, 750.0 ps |
| setup_rising_DE_fall | data slew | 875.0 ps | 3 | 6 | check | 2.45 ps | 750.0 ps, 875.0 ps |
| setup_rising_DE_fall | data slew | 1000.0 ps | 1 | 2 | joined | 13.90 ps | 70.7 ps, 1000.0 ps |
| setup_rising_DE_fall | data slew | 1125.0 ps | 3 | 6 | check | 4.55 ps | 1000.0 ps, 1125.0 ps |
| setup_rising_DE_fall | data slew | 1250.0 ps | 2 | 4 | joined | 8.18 ps | 1250.0 ps, 1250.0 ps |
| setup_rising_DE_fall | data slew | 1375.0 ps | 3 | 6 | check | 3.62 ps | 1500.0 ps, 1375.0 ps |
| hold_rising_DE_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.90 ps | 26.6 ps, 750.0 ps |
| hold_rising_DE_rise | clock slew | 70.7 ps | 1 | 1 | joined | 9.90 ps | 70.7 ps, 10.0 ps |
| hold_rising_DE_rise | clock slew | 129.4 ps | 3 | 5 | check | 1.90 ps | 129.4 ps, 1000.0 ps |
| hold_rising_DE_rise | clock slew | 188.0 ps | 2 | 3 | joined | 8.90 ps | 188.0 ps, 1500.0 ps |
| hold_rising_DE_rise | clock slew | 344.0 ps | 3 | 5 | check | 4.90 ps | 344.0 ps, 1250.0 ps |
| hold_rising_DE_rise | clock slew | 625.0 ps | 3 | 5 | check | 1.37 ps | 625.0 ps, 750.0 ps |
| hold_rising_DE_rise | clock slew | 750.0 ps | 2 | 3 | joined | 3.90 ps | 750.0 ps, 1000.0 ps |
| hold_rising_DE_rise | clock slew | 875.0 ps | 3 | 5 | check | 3.09 ps | 875.0 ps, 500.0 ps |
| hold_rising_DE_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 10.90 ps | 1000.0 ps, 1500.0 ps |
| hold_rising_DE_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.90 ps | 1125.0 ps, 750.0 ps |
| hold_rising_DE_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.90 ps | 1250.0 ps, 500.0 ps |
| hold_rising_DE_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.90 ps | 1375.0 ps, 750.0 ps |
| hold_rising_DE_rise | data slew | 18.3 ps | 3 | 6 | check | 0.10 ps | 1000.0 ps, 18.3 ps |
| hold_rising_DE_rise | data slew | 26.6 ps | 2 | 4 | joined | 1.10 ps | 188.0 ps, 26.6 ps |
| hold_rising_DE_rise | data slew | 48.7 ps | 3 | 6 | check | 0.10 ps | 1250.0 ps, 48.7 ps |
| hold_rising_DE_rise | data slew | 70.7 ps | 1 | 2 | joined | 7.58 ps | 1500.0 ps, 70.7 ps |
| hold_rising_DE_rise | data slew | 129.4 ps | 3 | 6 | check | 1.10 ps | 500.0 ps, 129.4 ps |
| hold_rising_DE_rise | data slew | 188.0 ps | 2 | 4 | joined | 13.84 ps | 1500.0 ps, 188.0 ps |
| hold_rising_DE_rise | data slew | 344.0 ps | 3 | 6 | check | 9.73 ps | 1250.0 ps, 344.0 ps |
| hold_rising_DE_rise | data slew | 625.0 ps | 3 | 6 | check | 5.15 ps | 750.0 ps, 625.0 ps |
| hold_rising_DE_rise | data slew | 750.0 ps | 2 | 4 | joined | 13.64 ps | 500.0 ps, 750.0 ps |
| hold_rising_DE_rise | data slew | 875.0 ps | 3 | 6 | check | 3.37 ps | 500.0 ps, 875.0 ps |
| hold_rising_DE_rise | data slew | 1000.0 ps | 1 | 2 | joined | 23.19 ps | 500.0 ps, 1000.0 ps |
| hold_rising_DE_rise | data slew | 1125.0 ps | 3 | 6 | check | 2.48 ps | 188.0 ps, 1125.0 ps |
| hold_rising_DE_rise | data slew | 1250.0 ps | 2 | 4 | joined | 9.35 ps | 188.0 ps, 1250.0 ps |
| hold_rising_DE_rise | data slew | 1375.0 ps | 3 | 6 | check | 4.58 ps | 70.7 ps, 1375.0 ps |
| hold_rising_DE_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.93 ps | 26.6 ps, 188.0 ps |
| hold_rising_DE_fall | clock slew | 70.7 ps | 1 | 1 | joined | 9.24 ps | 70.7 ps, 1500.0 ps |
| hold_rising_DE_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.39 ps | 129.4 ps, 1250.0 ps |
| hold_rising_DE_fall | clock slew | 188.0 ps | 2 | 3 | joined | 6.49 ps | 188.0 ps, 1000.0 ps |
| hold_rising_DE_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.22 ps | 344.0 ps, 70.7 ps |
| hold_rising_DE_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.20 ps | 625.0 ps, 188.0 ps |
| hold_rising_DE_fall | clock slew | 750.0 ps | 2 | 3 | joined | 4.27 ps | 750.0 ps, 1000.0 ps |
| hold_rising_DE_fall | clock slew | 875.0 ps | 3 | 5 | check | 1.13 ps | 875.0 ps, 1000.0 ps |
| hold_rising_DE_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 10.51 ps | 1000.0 ps, 500.0 ps |
| hold_rising_DE_fall | clock slew | 1125.0 ps | 3 | 5 | check | 1.80 ps | 1125.0 ps, 1250.0 ps |
| hold_rising_DE_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.80 ps | 1250.0 ps, 500.0 ps |
| hold_rising_DE_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.53 ps | 1375.0 ps, 750.0 ps |
| hold_rising_DE_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.48 ps | 1500.0 ps, 26.6 ps |
| hold_rising_DE_fall | data slew | 70.7 ps | 1 | 2 | joined | 10.60 ps | 10.0 ps, 70.7 ps |
| hold_rising_DE_fall | data slew | 129.4 ps | 3 | 6 | check | 2.06 ps | 10.0 ps, 129.4 ps |
| hold_rising_DE_fall | data slew | 188.0 ps | 2 | 4 | joined | 12.88 ps | 10.0 ps, 188.0 ps |
| hold_rising_DE_fall | data slew | 344.0 ps | 3 | 6 | check | 5.08 ps | 10.0 ps, 344.0 ps |
| hold_rising_DE_fall | data slew | 625.0 ps | 3 | 6 | check | 1.56 ps | 1000.0 ps, 625.0 ps |
| hold_rising_DE_fall | data slew | 750.0 ps | 2 | 4 | joined | 16.37 ps | 500.0 ps, 750.0 ps |
| hold_rising_DE_fall | data slew | 875.0 ps | 3 | 6 | check | 2.88 ps | 750.0 ps, 875.0 ps |
| hold_rising_DE_fall | data slew | 1000.0 ps | 1 | 2 | joined | 28.92 ps | 1000.0 ps, 1000.0 ps |
| hold_rising_DE_fall | data slew | 1125.0 ps | 3 | 6 | check | 5.69 ps | 1000.0 ps, 1125.0 ps |
| hold_rising_DE_fall | data slew | 1250.0 ps | 2 | 4 | joined | 10.80 ps | 1250.0 ps, 1250.0 ps |
| hold_rising_DE_fall | data slew | 1375.0 ps | 3 | 6 | check | 2.61 ps | 1500.0 ps, 1375.0 ps |

## Sweep

No sweep result was given, so this report holds no sweep point.
