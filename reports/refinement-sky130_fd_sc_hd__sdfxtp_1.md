# Index refinement of sky130_fd_sc_hd__sdfxtp_1 at tt

`make lib` measures every table on its first grid (3 by 3 for constraints, 7 by 7 for delays) and then on candidate lines at the midpoints of its intervals. A line joins the table when one of its points lies more than 1.0 ps (constraints) or 2.5% (delays) from the table interpolated without it. The axes alternate until no line joins, and each first interval is split at most twice. Where a second split joins, the midpoints beside it are measured as check lines, which never join, and a check point off by more than the bound is a miss at the cap. Dropped and check lines count as seen, so the sweep never takes a point on them.

Made by `make refinement-report` from liberty/tt/refinement/sky130_fd_sc_hd__sdfxtp_1.tcl, written by `make lib` from results that finished between 2026-12-20 18:01 UTC and 2026-12-20 19:10 UTC. The sweep section lists 0 points.

## Grids

Transients are counted from the iteration lines of the decks, without the settling run of each row.

| job | tables | first grid | final grid | measured points | decks | transients | transients per point | miss |
|---|---|---|---|---|---|---|---|---|
| clk_q | cell_rise, cell_fall, rise_transition, fall_transition | 7 by 7 | 7 by 7 | 133 | 3 | 133 | 1.0 | none |
| setup_rising_D_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1442 | 8.2 | 5.36 ps at 344.0 ps |
| setup_rising_D_fall | fall_constraint | 3 by 3 | 8 by 7 | 153 | 8 | 1260 | 8.2 | 4.42 ps at 344.0 ps |
| hold_rising_D_rise | rise_constraint | 3 by 3 | 9 by 9 | 225 | 7 | 1832 | 8.1 | 5.31 ps at 344.0 ps |
| hold_rising_D_fall | fall_constraint | 3 by 3 | 9 by 8 | 199 | 7 | 1628 | 8.2 | 5.31 ps at 344.0 ps |
| setup_rising_SCD_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1442 | 8.2 | 5.06 ps at 344.0 ps |
| setup_rising_SCD_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1438 | 8.2 | 4.23 ps at 344.0 ps |
| hold_rising_SCD_rise | rise_constraint | 3 by 3 | 8 by 9 | 199 | 8 | 1624 | 8.2 | 4.06 ps at 344.0 ps |
| hold_rising_SCD_fall | fall_constraint | 3 by 3 | 9 by 8 | 199 | 7 | 1624 | 8.2 | 3.54 ps at 344.0 ps |
| setup_rising_SCE_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 16 | 2886 | 16.4 | 5.48 ps at 344.0 ps |
| setup_rising_SCE_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 16 | 2884 | 16.4 | 9.92 ps at 344.0 ps |
| hold_rising_SCE_rise | rise_constraint | 3 by 3 | 9 by 8 | 199 | 14 | 3250 | 16.3 | 9.01 ps at 344.0 ps |
| hold_rising_SCE_fall | fall_constraint | 3 by 3 | 9 by 8 | 199 | 14 | 3252 | 16.3 | 3.81 ps at 344.0 ps |

## Candidate lines

Residuals are the largest over each line's points, against the table without the line.

| job | axis | position | level | round | status | largest residual | at |
|---|---|---|---|---|---|---|---|
| clk_q | input slew | 16.5 ps | 1 | 1 | dropped | 0.08% | 16.5 ps, 3.44 fF |
| clk_q | input slew | 38.1 ps | 1 | 1 | dropped | 0.13% | 38.1 ps, 1.31 fF |
| clk_q | input slew | 87.8 ps | 1 | 1 | dropped | 0.21% | 87.8 ps, 1.31 fF |
| clk_q | input slew | 202.4 ps | 1 | 1 | dropped | 0.71% | 202.4 ps, 0.5 fF |
| clk_q | input slew | 466.5 ps | 1 | 1 | dropped | 1.12% | 466.5 ps, 0.5 fF |
| clk_q | input slew | 1075.4 ps | 1 | 1 | dropped | 1.50% | 1075.4 ps, 0.5 fF |
| clk_q | load | 0.906 fF | 1 | 2 | dropped | 0.33% | 282.3 ps, 0.906 fF |
| clk_q | load | 2.38 fF | 1 | 2 | dropped | 0.45% | 650.7 ps, 2.38 fF |
| clk_q | load | 6.23 fF | 1 | 2 | dropped | 0.53% | 23.1 ps, 6.23 fF |
| clk_q | load | 16.4 fF | 1 | 2 | dropped | 0.48% | 650.7 ps, 16.4 fF |
| clk_q | load | 42.9 fF | 1 | 2 | dropped | 0.29% | 23.1 ps, 42.9 fF |
| clk_q | load | 113 fF | 1 | 2 | dropped | 0.01% | 122.5 ps, 113 fF |
| setup_rising_D_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.11 ps | 26.6 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 14.00 ps | 70.7 ps, 10.0 ps |
| setup_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 3.12 ps | 129.4 ps, 188.0 ps |
| setup_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 15.51 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 5.36 ps | 344.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.97 ps | 625.0 ps, 1250.0 ps |
| setup_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.88 ps | 750.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.59 ps | 875.0 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 7.49 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.35 ps | 1125.0 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.24 ps | 1250.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.27 ps | 1375.0 ps, 70.7 ps |
| setup_rising_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.10 ps | 1250.0 ps, 26.6 ps |
| setup_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 4.34 ps | 1500.0 ps, 70.7 ps |
| setup_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 0.64 ps | 1000.0 ps, 129.4 ps |
| setup_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 8.25 ps | 750.0 ps, 188.0 ps |
| setup_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 5.03 ps | 500.0 ps, 344.0 ps |
| setup_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.49 ps | 70.7 ps, 625.0 ps |
| setup_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 4.76 ps | 70.7 ps, 750.0 ps |
| setup_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.99 ps | 70.7 ps, 875.0 ps |
| setup_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 13.48 ps | 70.7 ps, 1000.0 ps |
| setup_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.67 ps | 70.7 ps, 1125.0 ps |
| setup_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.33 ps | 10.0 ps, 1250.0 ps |
| setup_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.50 ps | 750.0 ps, 1375.0 ps |
| setup_rising_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.27 ps | 26.6 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 8.58 ps | 70.7 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.57 ps | 129.4 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 10.45 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.42 ps | 344.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.27 ps | 625.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 3.91 ps | 750.0 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.79 ps | 875.0 ps, 1250.0 ps |
| setup_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 10.83 ps | 1000.0 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.59 ps | 1125.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.89 ps | 1250.0 ps, 10.0 ps |
| setup_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.42 ps | 1375.0 ps, 1250.0 ps |
| setup_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.56 ps | 1000.0 ps, 26.6 ps |
| setup_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 2.97 ps | 500.0 ps, 70.7 ps |
| setup_rising_D_fall | data slew | 188.0 ps | 2 | 4 | dropped | 0.89 ps | 70.7 ps, 188.0 ps |
| setup_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 2.13 ps | 70.7 ps, 625.0 ps |
| setup_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 6.23 ps | 10.0 ps, 750.0 ps |
| setup_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.17 ps | 70.7 ps, 875.0 ps |
| setup_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 17.48 ps | 10.0 ps, 1000.0 ps |
| setup_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.87 ps | 70.7 ps, 1125.0 ps |
| setup_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 3.04 ps | 70.7 ps, 1250.0 ps |
| setup_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.70 ps | 70.7 ps, 1375.0 ps |
| hold_rising_D_rise | clock slew | 18.3 ps | 3 | 5 | check | 0.59 ps | 18.3 ps, 10.0 ps |
| hold_rising_D_rise | clock slew | 26.6 ps | 2 | 3 | joined | 1.02 ps | 26.6 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 48.7 ps | 3 | 5 | check | 0.67 ps | 48.7 ps, 10.0 ps |
| hold_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 9.42 ps | 70.7 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 1.63 ps | 129.4 ps, 750.0 ps |
| hold_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 6.90 ps | 188.0 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 2.54 ps | 344.0 ps, 188.0 ps |
| hold_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.73 ps | 625.0 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.23 ps | 750.0 ps, 1000.0 ps |
| hold_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.49 ps | 875.0 ps, 1000.0 ps |
| hold_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 5.91 ps | 1000.0 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.39 ps | 1125.0 ps, 1000.0 ps |
| hold_rising_D_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.00 ps | 1250.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.35 ps | 1375.0 ps, 1000.0 ps |
| hold_rising_D_rise | data slew | 18.3 ps | 3 | 6 | check | 0.53 ps | 26.6 ps, 18.3 ps |
| hold_rising_D_rise | data slew | 26.6 ps | 2 | 4 | joined | 1.14 ps | 10.0 ps, 26.6 ps |
| hold_rising_D_rise | data slew | 48.7 ps | 3 | 6 | check | 1.44 ps | 10.0 ps, 48.7 ps |
| hold_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 16.99 ps | 10.0 ps, 70.7 ps |
| hold_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 2.00 ps | 10.0 ps, 129.4 ps |
| hold_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 12.75 ps | 10.0 ps, 188.0 ps |
| hold_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 5.31 ps | 10.0 ps, 344.0 ps |
| hold_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.52 ps | 10.0 ps, 625.0 ps |
| hold_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 4.81 ps | 26.6 ps, 750.0 ps |
| hold_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.95 ps | 500.0 ps, 875.0 ps |
| hold_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 12.99 ps | 70.7 ps, 1000.0 ps |
| hold_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.73 ps | 26.6 ps, 1125.0 ps |
| hold_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.21 ps | 70.7 ps, 1250.0 ps |
| hold_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.48 ps | 26.6 ps, 1375.0 ps |
| hold_rising_D_fall | clock slew | 18.3 ps | 3 | 5 | check | 0.37 ps | 18.3 ps, 1500.0 ps |
| hold_rising_D_fall | clock slew | 26.6 ps | 2 | 3 | joined | 1.53 ps | 26.6 ps, 1500.0 ps |
| hold_rising_D_fall | clock slew | 48.7 ps | 3 | 5 | check | 0.64 ps | 48.7 ps, 1250.0 ps |
| hold_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 6.17 ps | 70.7 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.29 ps | 129.4 ps, 70.7 ps |
| hold_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 7.07 ps | 188.0 ps, 70.7 ps |
| hold_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 2.98 ps | 344.0 ps, 70.7 ps |
| hold_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 0.88 ps | 625.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 2.94 ps | 750.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.70 ps | 875.0 ps, 750.0 ps |
| hold_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 9.10 ps | 1000.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.57 ps | 1125.0 ps, 750.0 ps |
| hold_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.61 ps | 1250.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.38 ps | 1375.0 ps, 70.7 ps |
| hold_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.61 ps | 500.0 ps, 26.6 ps |
| hold_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 1.74 ps | 500.0 ps, 70.7 ps |
| hold_rising_D_fall | data slew | 129.4 ps | 3 | 6 | check | 0.78 ps | 26.6 ps, 129.4 ps |
| hold_rising_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 3.72 ps | 26.6 ps, 188.0 ps |
| hold_rising_D_fall | data slew | 344.0 ps | 3 | 6 | check | 5.31 ps | 10.0 ps, 344.0 ps |
| hold_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 2.07 ps | 26.6 ps, 625.0 ps |
| hold_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 6.25 ps | 70.7 ps, 750.0 ps |
| hold_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.32 ps | 70.7 ps, 875.0 ps |
| hold_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 16.09 ps | 70.7 ps, 1000.0 ps |
| hold_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 1.09 ps | 1500.0 ps, 1125.0 ps |
| hold_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.85 ps | 750.0 ps, 1250.0 ps |
| hold_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.75 ps | 188.0 ps, 1375.0 ps |
| setup_rising_SCD_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.23 ps | 26.6 ps, 10.0 ps |
| setup_rising_SCD_rise | clock slew | 70.7 ps | 1 | 1 | joined | 14.18 ps | 70.7 ps, 500.0 ps |
| setup_rising_SCD_rise | clock slew | 129.4 ps | 3 | 5 | check | 3.16 ps | 129.4 ps, 188.0 ps |
| setup_rising_SCD_rise | clock slew | 188.0 ps | 2 | 3 | joined | 15.17 ps | 188.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 344.0 ps | 3 | 5 | check | 5.06 ps | 344.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.87 ps | 625.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.47 ps | 750.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.52 ps | 875.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 6.48 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.31 ps | 1125.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.03 ps | 1250.0 ps, 1500.0 ps |
| setup_rising_SCD_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.24 ps | 1375.0 ps, 1000.0 ps |
| setup_rising_SCD_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.35 ps | 10.0 ps, 26.6 ps |
| setup_rising_SCD_rise | data slew | 70.7 ps | 1 | 2 | joined | 3.19 ps | 10.0 ps, 70.7 ps |
| setup_rising_SCD_rise | data slew | 129.4 ps | 3 | 6 | check | 0.45 ps | 10.0 ps, 129.4 ps |
| setup_rising_SCD_rise | data slew | 188.0 ps | 2 | 4 | joined | 4.10 ps | 750.0 ps, 188.0 ps |
| setup_rising_SCD_rise | data slew | 344.0 ps | 3 | 6 | check | 3.46 ps | 1000.0 ps, 344.0 ps |
| setup_rising_SCD_rise | data slew | 625.0 ps | 3 | 6 | check | 1.35 ps | 1500.0 ps, 625.0 ps |
| setup_rising_SCD_rise | data slew | 750.0 ps | 2 | 4 | joined | 4.16 ps | 1500.0 ps, 750.0 ps |
| setup_rising_SCD_rise | data slew | 875.0 ps | 3 | 6 | check | 0.88 ps | 10.0 ps, 875.0 ps |
| setup_rising_SCD_rise | data slew | 1000.0 ps | 1 | 2 | joined | 12.12 ps | 70.7 ps, 1000.0 ps |
| setup_rising_SCD_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.64 ps | 1000.0 ps, 1125.0 ps |
| setup_rising_SCD_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.20 ps | 70.7 ps, 1250.0 ps |
| setup_rising_SCD_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.53 ps | 188.0 ps, 1375.0 ps |
| setup_rising_SCD_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.21 ps | 26.6 ps, 10.0 ps |
| setup_rising_SCD_fall | clock slew | 70.7 ps | 1 | 1 | joined | 9.40 ps | 70.7 ps, 500.0 ps |
| setup_rising_SCD_fall | clock slew | 129.4 ps | 3 | 5 | check | 2.10 ps | 129.4 ps, 1500.0 ps |
| setup_rising_SCD_fall | clock slew | 188.0 ps | 2 | 3 | joined | 11.36 ps | 188.0 ps, 1500.0 ps |
| setup_rising_SCD_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.23 ps | 344.0 ps, 750.0 ps |
| setup_rising_SCD_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.25 ps | 625.0 ps, 750.0 ps |
| setup_rising_SCD_fall | clock slew | 750.0 ps | 2 | 3 | joined | 3.83 ps | 750.0 ps, 70.7 ps |
| setup_rising_SCD_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.80 ps | 875.0 ps, 750.0 ps |
| setup_rising_SCD_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 10.60 ps | 1000.0 ps, 500.0 ps |
| setup_rising_SCD_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.59 ps | 1125.0 ps, 1000.0 ps |
| setup_rising_SCD_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.87 ps | 1250.0 ps, 500.0 ps |
| setup_rising_SCD_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.46 ps | 1375.0 ps, 1250.0 ps |
| setup_rising_SCD_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.38 ps | 188.0 ps, 26.6 ps |
| setup_rising_SCD_fall | data slew | 70.7 ps | 1 | 2 | joined | 2.16 ps | 10.0 ps, 70.7 ps |
| setup_rising_SCD_fall | data slew | 129.4 ps | 3 | 6 | check | 0.10 ps | 750.0 ps, 129.4 ps |
| setup_rising_SCD_fall | data slew | 188.0 ps | 2 | 4 | joined | 1.05 ps | 1250.0 ps, 188.0 ps |
| setup_rising_SCD_fall | data slew | 344.0 ps | 3 | 6 | check | 1.08 ps | 1500.0 ps, 344.0 ps |
| setup_rising_SCD_fall | data slew | 625.0 ps | 3 | 6 | check | 1.45 ps | 188.0 ps, 625.0 ps |
| setup_rising_SCD_fall | data slew | 750.0 ps | 2 | 4 | joined | 4.67 ps | 750.0 ps, 750.0 ps |
| setup_rising_SCD_fall | data slew | 875.0 ps | 3 | 6 | check | 0.97 ps | 70.7 ps, 875.0 ps |
| setup_rising_SCD_fall | data slew | 1000.0 ps | 1 | 2 | joined | 13.59 ps | 10.0 ps, 1000.0 ps |
| setup_rising_SCD_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.82 ps | 188.0 ps, 1125.0 ps |
| setup_rising_SCD_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.46 ps | 188.0 ps, 1250.0 ps |
| setup_rising_SCD_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.63 ps | 1000.0 ps, 1375.0 ps |
| hold_rising_SCD_rise | clock slew | 18.3 ps | 3 | 5 | check | 0.75 ps | 18.3 ps, 10.0 ps |
| hold_rising_SCD_rise | clock slew | 26.6 ps | 2 | 3 | joined | 1.08 ps | 26.6 ps, 1500.0 ps |
| hold_rising_SCD_rise | clock slew | 48.7 ps | 3 | 5 | check | 0.83 ps | 48.7 ps, 10.0 ps |
| hold_rising_SCD_rise | clock slew | 70.7 ps | 1 | 1 | joined | 9.17 ps | 70.7 ps, 500.0 ps |
| hold_rising_SCD_rise | clock slew | 129.4 ps | 3 | 5 | check | 1.55 ps | 129.4 ps, 750.0 ps |
| hold_rising_SCD_rise | clock slew | 188.0 ps | 2 | 3 | joined | 6.39 ps | 188.0 ps, 500.0 ps |
| hold_rising_SCD_rise | clock slew | 344.0 ps | 3 | 5 | check | 2.44 ps | 344.0 ps, 188.0 ps |
| hold_rising_SCD_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.72 ps | 625.0 ps, 1500.0 ps |
| hold_rising_SCD_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.04 ps | 750.0 ps, 1000.0 ps |
| hold_rising_SCD_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.43 ps | 875.0 ps, 1250.0 ps |
| hold_rising_SCD_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 5.69 ps | 1000.0 ps, 10.0 ps |
| hold_rising_SCD_rise | clock slew | 1250.0 ps | 2 | 5 | dropped | 0.94 ps | 1250.0 ps, 500.0 ps |
| hold_rising_SCD_rise | data slew | 18.3 ps | 3 | 6 | check | 0.74 ps | 26.6 ps, 18.3 ps |
| hold_rising_SCD_rise | data slew | 26.6 ps | 2 | 4 | joined | 1.12 ps | 10.0 ps, 26.6 ps |
| hold_rising_SCD_rise | data slew | 48.7 ps | 3 | 6 | check | 1.60 ps | 10.0 ps, 48.7 ps |
| hold_rising_SCD_rise | data slew | 70.7 ps | 1 | 2 | joined | 18.87 ps | 10.0 ps, 70.7 ps |
| hold_rising_SCD_rise | data slew | 129.4 ps | 3 | 6 | check | 2.62 ps | 10.0 ps, 129.4 ps |
| hold_rising_SCD_rise | data slew | 188.0 ps | 2 | 4 | joined | 11.47 ps | 10.0 ps, 188.0 ps |
| hold_rising_SCD_rise | data slew | 344.0 ps | 3 | 6 | check | 4.06 ps | 10.0 ps, 344.0 ps |
| hold_rising_SCD_rise | data slew | 625.0 ps | 3 | 6 | check | 1.35 ps | 70.7 ps, 625.0 ps |
| hold_rising_SCD_rise | data slew | 750.0 ps | 2 | 4 | joined | 4.31 ps | 26.6 ps, 750.0 ps |
| hold_rising_SCD_rise | data slew | 875.0 ps | 3 | 6 | check | 0.90 ps | 10.0 ps, 875.0 ps |
| hold_rising_SCD_rise | data slew | 1000.0 ps | 1 | 2 | joined | 12.52 ps | 10.0 ps, 1000.0 ps |
| hold_rising_SCD_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.70 ps | 188.0 ps, 1125.0 ps |
| hold_rising_SCD_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.27 ps | 10.0 ps, 1250.0 ps |
| hold_rising_SCD_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.50 ps | 188.0 ps, 1375.0 ps |
| hold_rising_SCD_fall | clock slew | 18.3 ps | 3 | 5 | check | 0.32 ps | 18.3 ps, 1500.0 ps |
| hold_rising_SCD_fall | clock slew | 26.6 ps | 2 | 3 | joined | 1.26 ps | 26.6 ps, 1500.0 ps |
| hold_rising_SCD_fall | clock slew | 48.7 ps | 3 | 5 | check | 0.66 ps | 48.7 ps, 188.0 ps |
| hold_rising_SCD_fall | clock slew | 70.7 ps | 1 | 1 | joined | 6.53 ps | 70.7 ps, 500.0 ps |
| hold_rising_SCD_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.35 ps | 129.4 ps, 70.7 ps |
| hold_rising_SCD_fall | clock slew | 188.0 ps | 2 | 3 | joined | 5.50 ps | 188.0 ps, 70.7 ps |
| hold_rising_SCD_fall | clock slew | 344.0 ps | 3 | 5 | check | 2.42 ps | 344.0 ps, 188.0 ps |
| hold_rising_SCD_fall | clock slew | 625.0 ps | 3 | 5 | check | 0.72 ps | 625.0 ps, 500.0 ps |
| hold_rising_SCD_fall | clock slew | 750.0 ps | 2 | 3 | joined | 2.35 ps | 750.0 ps, 70.7 ps |
| hold_rising_SCD_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.63 ps | 875.0 ps, 10.0 ps |
| hold_rising_SCD_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 7.48 ps | 1000.0 ps, 500.0 ps |
| hold_rising_SCD_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.49 ps | 1125.0 ps, 500.0 ps |
| hold_rising_SCD_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.46 ps | 1250.0 ps, 1500.0 ps |
| hold_rising_SCD_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.39 ps | 1375.0 ps, 500.0 ps |
| hold_rising_SCD_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.98 ps | 10.0 ps, 26.6 ps |
| hold_rising_SCD_fall | data slew | 70.7 ps | 1 | 2 | joined | 4.66 ps | 10.0 ps, 70.7 ps |
| hold_rising_SCD_fall | data slew | 129.4 ps | 3 | 6 | check | 0.38 ps | 188.0 ps, 129.4 ps |
| hold_rising_SCD_fall | data slew | 188.0 ps | 2 | 4 | joined | 3.77 ps | 10.0 ps, 188.0 ps |
| hold_rising_SCD_fall | data slew | 344.0 ps | 3 | 6 | check | 3.54 ps | 10.0 ps, 344.0 ps |
| hold_rising_SCD_fall | data slew | 625.0 ps | 3 | 6 | check | 1.52 ps | 70.7 ps, 625.0 ps |
| hold_rising_SCD_fall | data slew | 750.0 ps | 2 | 4 | joined | 4.72 ps | 10.0 ps, 750.0 ps |
| hold_rising_SCD_fall | data slew | 875.0 ps | 3 | 6 | check | 1.01 ps | 26.6 ps, 875.0 ps |
| hold_rising_SCD_fall | data slew | 1000.0 ps | 1 | 2 | joined | 13.22 ps | 70.7 ps, 1000.0 ps |
| hold_rising_SCD_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.84 ps | 1250.0 ps, 1125.0 ps |
| hold_rising_SCD_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.29 ps | 10.0 ps, 1250.0 ps |
| hold_rising_SCD_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.99 ps | 70.7 ps, 1375.0 ps |
| setup_rising_SCE_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.30 ps | 26.6 ps, 1000.0 ps |
| setup_rising_SCE_rise | clock slew | 70.7 ps | 1 | 1 | joined | 12.16 ps | 70.7 ps, 1500.0 ps |
| setup_rising_SCE_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.59 ps | 129.4 ps, 1250.0 ps |
| setup_rising_SCE_rise | clock slew | 188.0 ps | 2 | 3 | joined | 15.85 ps | 188.0 ps, 1000.0 ps |
| setup_rising_SCE_rise | clock slew | 344.0 ps | 3 | 5 | check | 5.48 ps | 344.0 ps, 1500.0 ps |
| setup_rising_SCE_rise | clock slew | 625.0 ps | 3 | 5 | check | 1.27 ps | 625.0 ps, 70.7 ps |
| setup_rising_SCE_rise | clock slew | 750.0 ps | 2 | 3 | joined | 8.92 ps | 750.0 ps, 500.0 ps |
| setup_rising_SCE_rise | clock slew | 875.0 ps | 3 | 5 | check | 3.04 ps | 875.0 ps, 500.0 ps |
| setup_rising_SCE_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 17.96 ps | 1000.0 ps, 500.0 ps |
| setup_rising_SCE_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.53 ps | 1125.0 ps, 188.0 ps |
| setup_rising_SCE_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.81 ps | 1250.0 ps, 10.0 ps |
| setup_rising_SCE_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.79 ps | 1375.0 ps, 188.0 ps |
| setup_rising_SCE_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.34 ps | 70.7 ps, 26.6 ps |
| setup_rising_SCE_rise | data slew | 70.7 ps | 1 | 2 | joined | 11.46 ps | 10.0 ps, 70.7 ps |
| setup_rising_SCE_rise | data slew | 129.4 ps | 3 | 6 | check | 2.29 ps | 500.0 ps, 129.4 ps |
| setup_rising_SCE_rise | data slew | 188.0 ps | 2 | 4 | joined | 11.02 ps | 70.7 ps, 188.0 ps |
| setup_rising_SCE_rise | data slew | 344.0 ps | 3 | 6 | check | 4.95 ps | 1500.0 ps, 344.0 ps |
| setup_rising_SCE_rise | data slew | 625.0 ps | 3 | 6 | check | 1.44 ps | 750.0 ps, 625.0 ps |
| setup_rising_SCE_rise | data slew | 750.0 ps | 2 | 4 | joined | 7.71 ps | 500.0 ps, 750.0 ps |
| setup_rising_SCE_rise | data slew | 875.0 ps | 3 | 6 | check | 0.84 ps | 500.0 ps, 875.0 ps |
| setup_rising_SCE_rise | data slew | 1000.0 ps | 1 | 2 | joined | 12.87 ps | 10.0 ps, 1000.0 ps |
| setup_rising_SCE_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.62 ps | 500.0 ps, 1125.0 ps |
| setup_rising_SCE_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.13 ps | 500.0 ps, 1250.0 ps |
| setup_rising_SCE_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.52 ps | 70.7 ps, 1375.0 ps |
| setup_rising_SCE_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.19 ps | 26.6 ps, 10.0 ps |
| setup_rising_SCE_fall | clock slew | 70.7 ps | 1 | 1 | joined | 14.48 ps | 70.7 ps, 500.0 ps |
| setup_rising_SCE_fall | clock slew | 129.4 ps | 3 | 5 | check | 2.98 ps | 129.4 ps, 500.0 ps |
| setup_rising_SCE_fall | clock slew | 188.0 ps | 2 | 3 | joined | 13.35 ps | 188.0 ps, 1000.0 ps |
| setup_rising_SCE_fall | clock slew | 344.0 ps | 3 | 5 | check | 9.92 ps | 344.0 ps, 1000.0 ps |
| setup_rising_SCE_fall | clock slew | 625.0 ps | 3 | 5 | check | 2.88 ps | 625.0 ps, 1250.0 ps |
| setup_rising_SCE_fall | clock slew | 750.0 ps | 2 | 3 | joined | 11.55 ps | 750.0 ps, 1500.0 ps |
| setup_rising_SCE_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.43 ps | 875.0 ps, 10.0 ps |
| setup_rising_SCE_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 15.22 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_SCE_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.28 ps | 1125.0 ps, 1000.0 ps |
| setup_rising_SCE_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.08 ps | 1250.0 ps, 70.7 ps |
| setup_rising_SCE_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.23 ps | 1375.0 ps, 188.0 ps |
| setup_rising_SCE_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.85 ps | 1500.0 ps, 26.6 ps |
| setup_rising_SCE_fall | data slew | 70.7 ps | 1 | 2 | joined | 4.73 ps | 10.0 ps, 70.7 ps |
| setup_rising_SCE_fall | data slew | 129.4 ps | 3 | 6 | check | 1.23 ps | 10.0 ps, 129.4 ps |
| setup_rising_SCE_fall | data slew | 188.0 ps | 2 | 4 | joined | 11.17 ps | 10.0 ps, 188.0 ps |
| setup_rising_SCE_fall | data slew | 344.0 ps | 3 | 6 | check | 5.49 ps | 1250.0 ps, 344.0 ps |
| setup_rising_SCE_fall | data slew | 625.0 ps | 3 | 6 | check | 1.90 ps | 10.0 ps, 625.0 ps |
| setup_rising_SCE_fall | data slew | 750.0 ps | 2 | 4 | joined | 4.26 ps | 750.0 ps, 750.0 ps |
| setup_rising_SCE_fall | data slew | 875.0 ps | 3 | 6 | check | 1.01 ps | 70.7 ps, 875.0 ps |
| setup_rising_SCE_fall | data slew | 1000.0 ps | 1 | 2 | joined | 11.27 ps | 1000.0 ps, 1000.0 ps |
| setup_rising_SCE_fall | data slew | 1125.0 ps | 3 | 6 | check | 1.61 ps | 500.0 ps, 1125.0 ps |
| setup_rising_SCE_fall | data slew | 1250.0 ps | 2 | 4 | joined | 3.30 ps | 500.0 ps, 1250.0 ps |
| setup_rising_SCE_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.54 ps | 500.0 ps, 1375.0 ps |
| hold_rising_SCE_rise | clock slew | 18.3 ps | 3 | 5 | check | 0.59 ps | 18.3 ps, 10.0 ps |
| hold_rising_SCE_rise | clock slew | 26.6 ps | 2 | 3 | joined | 1.00 ps | 26.6 ps, 10.0 ps |
| hold_rising_SCE_rise | clock slew | 48.7 ps | 3 | 5 | check | 0.79 ps | 48.7 ps, 10.0 ps |
| hold_rising_SCE_rise | clock slew | 70.7 ps | 1 | 1 | joined | 6.90 ps | 70.7 ps, 1500.0 ps |
| hold_rising_SCE_rise | clock slew | 129.4 ps | 3 | 5 | check | 1.49 ps | 129.4 ps, 188.0 ps |
| hold_rising_SCE_rise | clock slew | 188.0 ps | 2 | 3 | joined | 6.40 ps | 188.0 ps, 500.0 ps |
| hold_rising_SCE_rise | clock slew | 344.0 ps | 3 | 5 | check | 2.90 ps | 344.0 ps, 1250.0 ps |
| hold_rising_SCE_rise | clock slew | 625.0 ps | 3 | 5 | check | 2.51 ps | 625.0 ps, 10.0 ps |
| hold_rising_SCE_rise | clock slew | 750.0 ps | 2 | 3 | joined | 3.29 ps | 750.0 ps, 70.7 ps |
| hold_rising_SCE_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.57 ps | 875.0 ps, 500.0 ps |
| hold_rising_SCE_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 8.24 ps | 1000.0 ps, 1500.0 ps |
| hold_rising_SCE_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.56 ps | 1125.0 ps, 750.0 ps |
| hold_rising_SCE_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.59 ps | 1250.0 ps, 1000.0 ps |
| hold_rising_SCE_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.45 ps | 1375.0 ps, 1500.0 ps |
| hold_rising_SCE_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.97 ps | 10.0 ps, 26.6 ps |
| hold_rising_SCE_rise | data slew | 70.7 ps | 1 | 2 | joined | 16.95 ps | 10.0 ps, 70.7 ps |
| hold_rising_SCE_rise | data slew | 129.4 ps | 3 | 6 | check | 2.26 ps | 1000.0 ps, 129.4 ps |
| hold_rising_SCE_rise | data slew | 188.0 ps | 2 | 4 | joined | 16.20 ps | 500.0 ps, 188.0 ps |
| hold_rising_SCE_rise | data slew | 344.0 ps | 3 | 6 | check | 9.01 ps | 188.0 ps, 344.0 ps |
| hold_rising_SCE_rise | data slew | 625.0 ps | 3 | 6 | check | 1.05 ps | 70.7 ps, 625.0 ps |
| hold_rising_SCE_rise | data slew | 750.0 ps | 2 | 4 | joined | 3.05 ps | 1250.0 ps, 750.0 ps |
| hold_rising_SCE_rise | data slew | 875.0 ps | 3 | 6 | check | 0.68 ps | 70.7 ps, 875.0 ps |
| hold_rising_SCE_rise | data slew | 1000.0 ps | 1 | 2 | joined | 7.91 ps | 500.0 ps, 1000.0 ps |
| hold_rising_SCE_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.67 ps | 1250.0 ps, 1125.0 ps |
| hold_rising_SCE_rise | data slew | 1250.0 ps | 2 | 4 | joined | 1.68 ps | 188.0 ps, 1250.0 ps |
| hold_rising_SCE_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.34 ps | 188.0 ps, 1375.0 ps |
| hold_rising_SCE_fall | clock slew | 18.3 ps | 3 | 5 | check | 0.22 ps | 18.3 ps, 1500.0 ps |
| hold_rising_SCE_fall | clock slew | 26.6 ps | 2 | 3 | joined | 1.31 ps | 26.6 ps, 1500.0 ps |
| hold_rising_SCE_fall | clock slew | 48.7 ps | 3 | 5 | check | 0.44 ps | 48.7 ps, 1500.0 ps |
| hold_rising_SCE_fall | clock slew | 70.7 ps | 1 | 1 | joined | 6.70 ps | 70.7 ps, 10.0 ps |
| hold_rising_SCE_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.35 ps | 129.4 ps, 70.7 ps |
| hold_rising_SCE_fall | clock slew | 188.0 ps | 2 | 3 | joined | 6.95 ps | 188.0 ps, 70.7 ps |
| hold_rising_SCE_fall | clock slew | 344.0 ps | 3 | 5 | check | 3.21 ps | 344.0 ps, 188.0 ps |
| hold_rising_SCE_fall | clock slew | 625.0 ps | 3 | 5 | check | 0.91 ps | 625.0 ps, 10.0 ps |
| hold_rising_SCE_fall | clock slew | 750.0 ps | 2 | 3 | joined | 3.06 ps | 750.0 ps, 500.0 ps |
| hold_rising_SCE_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.74 ps | 875.0 ps, 1500.0 ps |
| hold_rising_SCE_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 8.95 ps | 1000.0 ps, 10.0 ps |
| hold_rising_SCE_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.58 ps | 1125.0 ps, 1500.0 ps |
| hold_rising_SCE_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.57 ps | 1250.0 ps, 10.0 ps |
| hold_rising_SCE_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.35 ps | 1375.0 ps, 70.7 ps |
| hold_rising_SCE_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.88 ps | 10.0 ps, 26.6 ps |
| hold_rising_SCE_fall | data slew | 70.7 ps | 1 | 2 | joined | 4.01 ps | 10.0 ps, 70.7 ps |
| hold_rising_SCE_fall | data slew | 129.4 ps | 3 | 6 | check | 0.25 ps | 1500.0 ps, 129.4 ps |
| hold_rising_SCE_fall | data slew | 188.0 ps | 2 | 4 | joined | 4.36 ps | 10.0 ps, 188.0 ps |
| hold_rising_SCE_fall | data slew | 344.0 ps | 3 | 6 | check | 3.81 ps | 10.0 ps, 344.0 ps |
| hold_rising_SCE_fall | data slew | 625.0 ps | 3 | 6 | check | 1.40 ps | 10.0 ps, 625.0 ps |
| hold_rising_SCE_fall | data slew | 750.0 ps | 2 | 4 | joined | 4.62 ps | 26.6 ps, 750.0 ps |
| hold_rising_SCE_fall | data slew | 875.0 ps | 3 | 6 | check | 1.07 ps | 70.7 ps, 875.0 ps |
| hold_rising_SCE_fall | data slew | 1000.0 ps | 1 | 2 | joined | 13.03 ps | 10.0 ps, 1000.0 ps |
| hold_rising_SCE_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.75 ps | 188.0 ps, 1125.0 ps |
| hold_rising_SCE_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.32 ps | 188.0 ps, 1250.0 ps |
| hold_rising_SCE_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.61 ps | 10.0 ps, 1375.0 ps |

## Sweep

No sweep result was given, so this report holds no sweep point.
