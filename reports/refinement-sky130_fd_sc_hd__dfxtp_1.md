# Index refinement of sky130_fd_sc_hd__dfxtp_1 at tt

`make lib` measures every table on its first grid (3 by 3 for constraints, 7 by 7 for delays) and then on candidate lines at the midpoints of its intervals. A line joins the table when one of its points lies more than 1.0 ps (constraints) or 2.5% (delays) from the table interpolated without it. The axes alternate until no line joins, and each first interval is split at most twice. Where a second split joins, the midpoints beside it are measured as check lines, which never join, and a check point off by more than the bound is a miss at the cap. Dropped and check lines count as seen, so the sweep never takes a point on them.

Made by `make refinement-report` from liberty/tt/refinement/sky130_fd_sc_hd__dfxtp_1.tcl, written by `make lib` from results that finished between 2026-12-20 15:46 UTC and 2026-12-20 15:59 UTC. The sweep section lists 196 points. Their results were written by `make sweep-release` between 2026-12-20 16:01 UTC and 2026-12-20 16:24 UTC.

## Grids

Transients are counted from the iteration lines of the decks, without the settling run of each row.

| job | tables | first grid | final grid | measured points | decks | transients | transients per point | miss |
|---|---|---|---|---|---|---|---|---|
| clk_q | cell_rise, cell_fall, rise_transition, fall_transition | 7 by 7 | 7 by 7 | 133 | 3 | 133 | 1.0 | none |
| setup_rising_D_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1442 | 8.2 | 4.77 ps at 344.0 ps |
| setup_rising_D_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1444 | 8.2 | 4.48 ps at 344.0 ps |
| hold_rising_D_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1442 | 8.2 | 4.02 ps at 344.0 ps |
| hold_rising_D_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1444 | 8.2 | 5.10 ps at 344.0 ps |

## Candidate lines

Residuals are the largest over each line's points, against the table without the line.

| job | axis | position | level | round | status | largest residual | at |
|---|---|---|---|---|---|---|---|
| clk_q | input slew | 16.5 ps | 1 | 1 | dropped | 0.29% | 16.5 ps, 1.31 fF |
| clk_q | input slew | 38.1 ps | 1 | 1 | dropped | 0.14% | 38.1 ps, 0.5 fF |
| clk_q | input slew | 87.8 ps | 1 | 1 | dropped | 0.23% | 87.8 ps, 1.31 fF |
| clk_q | input slew | 202.4 ps | 1 | 1 | dropped | 0.70% | 202.4 ps, 0.5 fF |
| clk_q | input slew | 466.5 ps | 1 | 1 | dropped | 1.10% | 466.5 ps, 0.5 fF |
| clk_q | input slew | 1075.4 ps | 1 | 1 | dropped | 1.47% | 1075.4 ps, 0.5 fF |
| clk_q | load | 0.905 fF | 1 | 2 | dropped | 0.28% | 1500.0 ps, 0.905 fF |
| clk_q | load | 2.37 fF | 1 | 2 | dropped | 0.52% | 650.7 ps, 2.37 fF |
| clk_q | load | 6.22 fF | 1 | 2 | dropped | 0.57% | 10.0 ps, 6.22 fF |
| clk_q | load | 16.3 fF | 1 | 2 | dropped | 0.49% | 650.7 ps, 16.3 fF |
| clk_q | load | 42.7 fF | 1 | 2 | dropped | 0.28% | 282.3 ps, 42.7 fF |
| clk_q | load | 112 fF | 1 | 2 | dropped | 0.01% | 53.1 ps, 112 fF |
| setup_rising_D_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.76 ps | 26.6 ps, 70.7 ps |
| setup_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 13.00 ps | 70.7 ps, 10.0 ps |
| setup_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.93 ps | 129.4 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 15.47 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 4.77 ps | 344.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.92 ps | 625.0 ps, 1250.0 ps |
| setup_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.82 ps | 750.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.55 ps | 875.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 7.38 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.37 ps | 1125.0 ps, 188.0 ps |
| setup_rising_D_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.17 ps | 1250.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.24 ps | 1375.0 ps, 750.0 ps |
| setup_rising_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.17 ps | 70.7 ps, 26.6 ps |
| setup_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 7.96 ps | 500.0 ps, 70.7 ps |
| setup_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 1.43 ps | 500.0 ps, 129.4 ps |
| setup_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 9.26 ps | 188.0 ps, 188.0 ps |
| setup_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 4.16 ps | 10.0 ps, 344.0 ps |
| setup_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.28 ps | 10.0 ps, 625.0 ps |
| setup_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 4.05 ps | 10.0 ps, 750.0 ps |
| setup_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.80 ps | 188.0 ps, 875.0 ps |
| setup_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 11.30 ps | 10.0 ps, 1000.0 ps |
| setup_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.59 ps | 70.7 ps, 1125.0 ps |
| setup_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 1.93 ps | 10.0 ps, 1250.0 ps |
| setup_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.41 ps | 188.0 ps, 1375.0 ps |
| setup_rising_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.77 ps | 26.6 ps, 70.7 ps |
| setup_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 7.77 ps | 70.7 ps, 10.0 ps |
| setup_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.49 ps | 129.4 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 10.37 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.48 ps | 344.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.22 ps | 625.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 4.01 ps | 750.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.84 ps | 875.0 ps, 500.0 ps |
| setup_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 11.11 ps | 1000.0 ps, 10.0 ps |
| setup_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.61 ps | 1125.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.98 ps | 1250.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.46 ps | 1375.0 ps, 188.0 ps |
| setup_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.60 ps | 188.0 ps, 26.6 ps |
| setup_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 1.40 ps | 1500.0 ps, 70.7 ps |
| setup_rising_D_fall | data slew | 129.4 ps | 3 | 6 | check | 0.20 ps | 1250.0 ps, 129.4 ps |
| setup_rising_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 4.74 ps | 1250.0 ps, 188.0 ps |
| setup_rising_D_fall | data slew | 344.0 ps | 3 | 6 | check | 3.40 ps | 188.0 ps, 344.0 ps |
| setup_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 1.89 ps | 10.0 ps, 625.0 ps |
| setup_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 6.01 ps | 10.0 ps, 750.0 ps |
| setup_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.21 ps | 10.0 ps, 875.0 ps |
| setup_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 17.33 ps | 10.0 ps, 1000.0 ps |
| setup_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.87 ps | 10.0 ps, 1125.0 ps |
| setup_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 3.09 ps | 10.0 ps, 1250.0 ps |
| setup_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.65 ps | 10.0 ps, 1375.0 ps |
| hold_rising_D_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.61 ps | 26.6 ps, 188.0 ps |
| hold_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 10.17 ps | 70.7 ps, 500.0 ps |
| hold_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 1.98 ps | 129.4 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 8.44 ps | 188.0 ps, 1000.0 ps |
| hold_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 2.84 ps | 344.0 ps, 750.0 ps |
| hold_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.79 ps | 625.0 ps, 1000.0 ps |
| hold_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.35 ps | 750.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.55 ps | 875.0 ps, 750.0 ps |
| hold_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 6.50 ps | 1000.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.37 ps | 1125.0 ps, 70.7 ps |
| hold_rising_D_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.25 ps | 1250.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.37 ps | 1375.0 ps, 1500.0 ps |
| hold_rising_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.77 ps | 10.0 ps, 26.6 ps |
| hold_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 12.27 ps | 10.0 ps, 70.7 ps |
| hold_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 2.21 ps | 10.0 ps, 129.4 ps |
| hold_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 10.81 ps | 10.0 ps, 188.0 ps |
| hold_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 4.02 ps | 10.0 ps, 344.0 ps |
| hold_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.12 ps | 10.0 ps, 625.0 ps |
| hold_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 3.63 ps | 10.0 ps, 750.0 ps |
| hold_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.77 ps | 188.0 ps, 875.0 ps |
| hold_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 10.23 ps | 10.0 ps, 1000.0 ps |
| hold_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.51 ps | 10.0 ps, 1125.0 ps |
| hold_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 1.76 ps | 10.0 ps, 1250.0 ps |
| hold_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.43 ps | 750.0 ps, 1375.0 ps |
| hold_rising_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.56 ps | 26.6 ps, 1500.0 ps |
| hold_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 6.03 ps | 70.7 ps, 500.0 ps |
| hold_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.27 ps | 129.4 ps, 188.0 ps |
| hold_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 7.89 ps | 188.0 ps, 500.0 ps |
| hold_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.01 ps | 344.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.16 ps | 625.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 3.65 ps | 750.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.77 ps | 875.0 ps, 70.7 ps |
| hold_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 10.33 ps | 1000.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.52 ps | 1125.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.88 ps | 1250.0 ps, 70.7 ps |
| hold_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.44 ps | 1375.0 ps, 500.0 ps |
| hold_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.61 ps | 10.0 ps, 26.6 ps |
| hold_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 2.72 ps | 500.0 ps, 70.7 ps |
| hold_rising_D_fall | data slew | 129.4 ps | 3 | 6 | check | 0.58 ps | 10.0 ps, 129.4 ps |
| hold_rising_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 6.83 ps | 10.0 ps, 188.0 ps |
| hold_rising_D_fall | data slew | 344.0 ps | 3 | 6 | check | 5.10 ps | 10.0 ps, 344.0 ps |
| hold_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 1.68 ps | 10.0 ps, 625.0 ps |
| hold_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 5.18 ps | 70.7 ps, 750.0 ps |
| hold_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.13 ps | 70.7 ps, 875.0 ps |
| hold_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 14.58 ps | 10.0 ps, 1000.0 ps |
| hold_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.77 ps | 70.7 ps, 1125.0 ps |
| hold_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.79 ps | 70.7 ps, 1250.0 ps |
| hold_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.66 ps | 500.0 ps, 1375.0 ps |

## Sweep

Each point is the geometric centre of a final grid cell of the refined view, moved off any seen line, simulated by ngspice at fixed offsets without bisection. The difference is the sweep value less the table value, and the bound is 3 ps.

| table | points | over 3 ps | largest difference (ps) |
|---|---|---|---|
| D CLK hold_rising fall_constraint | 49 | 8 | -4.96 |
| D CLK hold_rising rise_constraint | 49 | 4 | -3.79 |
| D CLK setup_rising fall_constraint | 49 | 5 | -4.35 |
| D CLK setup_rising rise_constraint | 49 | 8 | -4.31 |

| table | cell | clock slew (ps) | data slew (ps) | table value (ps) | sweep value (ps) | difference (ps) |
|---|---|---|---|---|---|---|
| D CLK hold_rising fall_constraint | 0 0 | 16.3 | 16.3 | -26.23 | -25.77 | +0.46 |
| D CLK hold_rising fall_constraint | 0 1 | 16.3 | 115.3 | -68.33 | -68.72 | -0.39 |
| D CLK hold_rising fall_constraint | 0 2 | 16.3 | 306.6 | -142.25 | -147.21 | -4.96 |
| D CLK hold_rising fall_constraint | 0 3 | 16.3 | 612.4 | -241.42 | -243.02 | -1.60 |
| D CLK hold_rising fall_constraint | 0 4 | 16.3 | 866.0 | -305.14 | -306.16 | -1.01 |
| D CLK hold_rising fall_constraint | 0 5 | 16.3 | 1118.0 | -359.63 | -360.14 | -0.51 |
| D CLK hold_rising fall_constraint | 0 6 | 16.3 | 1369.3 | -407.81 | -407.99 | -0.18 |
| D CLK hold_rising fall_constraint | 1 0 | 115.3 | 16.3 | 3.28 | 4.45 | +1.17 |
| D CLK hold_rising fall_constraint | 1 1 | 115.3 | 115.3 | -38.38 | -37.50 | +0.89 |
| D CLK hold_rising fall_constraint | 1 2 | 115.3 | 306.6 | -112.48 | -116.04 | -3.56 |
| D CLK hold_rising fall_constraint | 1 3 | 115.3 | 612.4 | -213.01 | -213.60 | -0.59 |
| D CLK hold_rising fall_constraint | 1 4 | 115.3 | 866.0 | -278.62 | -278.99 | -0.38 |
| D CLK hold_rising fall_constraint | 1 5 | 115.3 | 1118.0 | -335.15 | -334.98 | +0.16 |
| D CLK hold_rising fall_constraint | 1 6 | 115.3 | 1369.3 | -385.42 | -385.35 | +0.07 |
| D CLK hold_rising fall_constraint | 2 0 | 306.6 | 16.3 | 45.82 | 50.03 | +4.21 |
| D CLK hold_rising fall_constraint | 2 1 | 306.6 | 115.3 | 3.39 | 6.62 | +3.23 |
| D CLK hold_rising fall_constraint | 2 2 | 306.6 | 306.6 | -71.18 | -72.14 | -0.96 |
| D CLK hold_rising fall_constraint | 2 3 | 306.6 | 612.4 | -173.06 | -171.22 | +1.84 |
| D CLK hold_rising fall_constraint | 2 4 | 306.6 | 866.0 | -240.55 | -238.51 | +2.03 |
| D CLK hold_rising fall_constraint | 2 5 | 306.6 | 1118.0 | -299.14 | -297.29 | +1.85 |
| D CLK hold_rising fall_constraint | 2 6 | 306.6 | 1369.3 | -351.66 | -350.08 | +1.58 |
| D CLK hold_rising fall_constraint | 3 0 | 612.4 | 16.3 | 95.90 | 97.36 | +1.46 |
| D CLK hold_rising fall_constraint | 3 1 | 612.4 | 115.3 | 52.62 | 53.28 | +0.67 |
| D CLK hold_rising fall_constraint | 3 2 | 612.4 | 306.6 | -22.57 | -25.85 | -3.29 |
| D CLK hold_rising fall_constraint | 3 3 | 612.4 | 612.4 | -125.52 | -125.91 | -0.39 |
| D CLK hold_rising fall_constraint | 3 4 | 612.4 | 866.0 | -194.17 | -194.01 | +0.16 |
| D CLK hold_rising fall_constraint | 3 5 | 612.4 | 1118.0 | -254.16 | -253.92 | +0.24 |
| D CLK hold_rising fall_constraint | 3 6 | 612.4 | 1369.3 | -308.39 | -308.05 | +0.34 |
| D CLK hold_rising fall_constraint | 4 0 | 866.0 | 16.3 | 123.83 | 124.87 | +1.03 |
| D CLK hold_rising fall_constraint | 4 1 | 866.0 | 115.3 | 80.69 | 81.04 | +0.34 |
| D CLK hold_rising fall_constraint | 4 2 | 866.0 | 306.6 | 5.55 | 2.17 | -3.38 |
| D CLK hold_rising fall_constraint | 4 3 | 866.0 | 612.4 | -97.66 | -98.44 | -0.78 |
| D CLK hold_rising fall_constraint | 4 4 | 866.0 | 866.0 | -166.66 | -166.98 | -0.32 |
| D CLK hold_rising fall_constraint | 4 5 | 866.0 | 1118.0 | -227.06 | -226.95 | +0.10 |
| D CLK hold_rising fall_constraint | 4 6 | 866.0 | 1369.3 | -281.79 | -281.49 | +0.30 |
| D CLK hold_rising fall_constraint | 5 0 | 1118.0 | 16.3 | 145.26 | 146.03 | +0.78 |
| D CLK hold_rising fall_constraint | 5 1 | 1118.0 | 115.3 | 102.54 | 102.68 | +0.14 |
| D CLK hold_rising fall_constraint | 5 2 | 1118.0 | 306.6 | 27.64 | 24.14 | -3.51 |
| D CLK hold_rising fall_constraint | 5 3 | 1118.0 | 612.4 | -75.52 | -76.57 | -1.04 |
| D CLK hold_rising fall_constraint | 5 4 | 1118.0 | 866.0 | -144.76 | -145.48 | -0.72 |
| D CLK hold_rising fall_constraint | 5 5 | 1118.0 | 1118.0 | -205.44 | -205.68 | -0.24 |
| D CLK hold_rising fall_constraint | 5 6 | 1118.0 | 1369.3 | -260.42 | -260.43 | -0.01 |
| D CLK hold_rising fall_constraint | 6 0 | 1369.3 | 16.3 | 162.33 | 163.02 | +0.69 |
| D CLK hold_rising fall_constraint | 6 1 | 1369.3 | 115.3 | 120.04 | 119.97 | -0.07 |
| D CLK hold_rising fall_constraint | 6 2 | 1369.3 | 306.6 | 45.52 | 42.05 | -3.47 |
| D CLK hold_rising fall_constraint | 6 3 | 1369.3 | 612.4 | -57.45 | -58.55 | -1.10 |
| D CLK hold_rising fall_constraint | 6 4 | 1369.3 | 866.0 | -126.80 | -127.37 | -0.57 |
| D CLK hold_rising fall_constraint | 6 5 | 1369.3 | 1118.0 | -187.67 | -188.05 | -0.38 |
| D CLK hold_rising fall_constraint | 6 6 | 1369.3 | 1369.3 | -242.81 | -242.92 | -0.11 |
| D CLK hold_rising rise_constraint | 0 0 | 16.3 | 16.3 | -27.73 | -28.35 | -0.61 |
| D CLK hold_rising rise_constraint | 0 1 | 16.3 | 115.3 | -63.67 | -65.57 | -1.89 |
| D CLK hold_rising rise_constraint | 0 2 | 16.3 | 306.6 | -104.03 | -107.77 | -3.74 |
| D CLK hold_rising rise_constraint | 0 3 | 16.3 | 612.4 | -146.90 | -147.87 | -0.97 |
| D CLK hold_rising rise_constraint | 0 4 | 16.3 | 866.0 | -169.11 | -169.69 | -0.57 |
| D CLK hold_rising rise_constraint | 0 5 | 16.3 | 1118.0 | -184.96 | -185.31 | -0.34 |
| D CLK hold_rising rise_constraint | 0 6 | 16.3 | 1369.3 | -196.52 | -196.70 | -0.19 |
| D CLK hold_rising rise_constraint | 1 0 | 115.3 | 16.3 | -6.93 | -5.39 | +1.54 |
| D CLK hold_rising rise_constraint | 1 1 | 115.3 | 115.3 | -39.60 | -39.80 | -0.21 |
| D CLK hold_rising rise_constraint | 1 2 | 115.3 | 306.6 | -78.78 | -81.03 | -2.25 |
| D CLK hold_rising rise_constraint | 1 3 | 115.3 | 612.4 | -120.81 | -120.03 | +0.79 |
| D CLK hold_rising rise_constraint | 1 4 | 115.3 | 866.0 | -142.82 | -141.67 | +1.15 |
| D CLK hold_rising rise_constraint | 1 5 | 115.3 | 1118.0 | -158.82 | -157.28 | +1.55 |
| D CLK hold_rising rise_constraint | 1 6 | 115.3 | 1369.3 | -170.72 | -169.11 | +1.61 |
| D CLK hold_rising rise_constraint | 2 0 | 306.6 | 16.3 | 17.22 | 19.72 | +2.50 |
| D CLK hold_rising rise_constraint | 2 1 | 306.6 | 115.3 | -14.32 | -13.30 | +1.01 |
| D CLK hold_rising rise_constraint | 2 2 | 306.6 | 306.6 | -53.10 | -53.99 | -0.90 |
| D CLK hold_rising rise_constraint | 2 3 | 306.6 | 612.4 | -94.73 | -92.85 | +1.87 |
| D CLK hold_rising rise_constraint | 2 4 | 306.6 | 866.0 | -116.55 | -114.54 | +2.01 |
| D CLK hold_rising rise_constraint | 2 5 | 306.6 | 1118.0 | -132.60 | -130.29 | +2.31 |
| D CLK hold_rising rise_constraint | 2 6 | 306.6 | 1369.3 | -144.69 | -142.37 | +2.32 |
| D CLK hold_rising rise_constraint | 3 0 | 612.4 | 16.3 | 41.31 | 41.92 | +0.61 |
| D CLK hold_rising rise_constraint | 3 1 | 612.4 | 115.3 | 10.65 | 9.91 | -0.74 |
| D CLK hold_rising rise_constraint | 3 2 | 612.4 | 306.6 | -27.67 | -30.66 | -2.98 |
| D CLK hold_rising rise_constraint | 3 3 | 612.4 | 612.4 | -69.13 | -69.50 | -0.38 |
| D CLK hold_rising rise_constraint | 3 4 | 612.4 | 866.0 | -90.94 | -90.73 | +0.21 |
| D CLK hold_rising rise_constraint | 3 5 | 612.4 | 1118.0 | -107.03 | -106.69 | +0.34 |
| D CLK hold_rising rise_constraint | 3 6 | 612.4 | 1369.3 | -119.27 | -118.87 | +0.39 |
| D CLK hold_rising rise_constraint | 4 0 | 866.0 | 16.3 | 52.79 | 53.16 | +0.37 |
| D CLK hold_rising rise_constraint | 4 1 | 866.0 | 115.3 | 22.58 | 21.57 | -1.01 |
| D CLK hold_rising rise_constraint | 4 2 | 866.0 | 306.6 | -15.45 | -18.91 | -3.46 |
| D CLK hold_rising rise_constraint | 4 3 | 866.0 | 612.4 | -56.95 | -57.67 | -0.72 |
| D CLK hold_rising rise_constraint | 4 4 | 866.0 | 866.0 | -78.82 | -79.06 | -0.24 |
| D CLK hold_rising rise_constraint | 4 5 | 866.0 | 1118.0 | -94.88 | -94.86 | +0.02 |
| D CLK hold_rising rise_constraint | 4 6 | 866.0 | 1369.3 | -107.13 | -107.17 | -0.04 |
| D CLK hold_rising rise_constraint | 5 0 | 1118.0 | 16.3 | 60.43 | 60.67 | +0.23 |
| D CLK hold_rising rise_constraint | 5 1 | 1118.0 | 115.3 | 30.53 | 29.47 | -1.06 |
| D CLK hold_rising rise_constraint | 5 2 | 1118.0 | 306.6 | -7.30 | -10.88 | -3.57 |
| D CLK hold_rising rise_constraint | 5 3 | 1118.0 | 612.4 | -48.87 | -49.61 | -0.74 |
| D CLK hold_rising rise_constraint | 5 4 | 1118.0 | 866.0 | -70.74 | -71.05 | -0.31 |
| D CLK hold_rising rise_constraint | 5 5 | 1118.0 | 1118.0 | -86.82 | -86.94 | -0.12 |
| D CLK hold_rising rise_constraint | 5 6 | 1118.0 | 1369.3 | -99.09 | -99.15 | -0.06 |
| D CLK hold_rising rise_constraint | 6 0 | 1369.3 | 16.3 | 65.57 | 65.71 | +0.14 |
| D CLK hold_rising rise_constraint | 6 1 | 1369.3 | 115.3 | 35.95 | 34.85 | -1.10 |
| D CLK hold_rising rise_constraint | 6 2 | 1369.3 | 306.6 | -1.75 | -5.54 | -3.79 |
| D CLK hold_rising rise_constraint | 6 3 | 1369.3 | 612.4 | -43.41 | -44.19 | -0.78 |
| D CLK hold_rising rise_constraint | 6 4 | 1369.3 | 866.0 | -65.31 | -65.66 | -0.35 |
| D CLK hold_rising rise_constraint | 6 5 | 1369.3 | 1118.0 | -81.39 | -81.54 | -0.15 |
| D CLK hold_rising rise_constraint | 6 6 | 1369.3 | 1369.3 | -93.75 | -93.81 | -0.06 |
| D CLK setup_rising fall_constraint | 0 0 | 16.3 | 16.3 | 106.03 | 105.43 | -0.60 |
| D CLK setup_rising fall_constraint | 0 1 | 16.3 | 115.3 | 148.86 | 148.31 | -0.54 |
| D CLK setup_rising fall_constraint | 0 2 | 16.3 | 306.6 | 231.41 | 234.08 | +2.67 |
| D CLK setup_rising fall_constraint | 0 3 | 16.3 | 612.4 | 351.29 | 353.08 | +1.79 |
| D CLK setup_rising fall_constraint | 0 4 | 16.3 | 866.0 | 433.08 | 434.25 | +1.17 |
| D CLK setup_rising fall_constraint | 0 5 | 16.3 | 1118.0 | 503.92 | 504.81 | +0.89 |
| D CLK setup_rising fall_constraint | 0 6 | 16.3 | 1369.3 | 567.23 | 567.93 | +0.70 |
| D CLK setup_rising fall_constraint | 1 0 | 115.3 | 16.3 | 71.86 | 70.62 | -1.24 |
| D CLK setup_rising fall_constraint | 1 1 | 115.3 | 115.3 | 114.48 | 113.55 | -0.94 |
| D CLK setup_rising fall_constraint | 1 2 | 115.3 | 306.6 | 196.61 | 199.07 | +2.46 |
| D CLK setup_rising fall_constraint | 1 3 | 115.3 | 612.4 | 315.35 | 316.13 | +0.78 |
| D CLK setup_rising fall_constraint | 1 4 | 115.3 | 866.0 | 396.50 | 396.54 | +0.04 |
| D CLK setup_rising fall_constraint | 1 5 | 115.3 | 1118.0 | 467.17 | 466.77 | -0.40 |
| D CLK setup_rising fall_constraint | 1 6 | 115.3 | 1369.3 | 530.59 | 529.90 | -0.69 |
| D CLK setup_rising fall_constraint | 2 0 | 306.6 | 16.3 | 25.69 | 21.34 | -4.35 |
| D CLK setup_rising fall_constraint | 2 1 | 306.6 | 115.3 | 68.23 | 63.96 | -4.27 |
| D CLK setup_rising fall_constraint | 2 2 | 306.6 | 306.6 | 149.34 | 148.26 | -1.08 |
| D CLK setup_rising fall_constraint | 2 3 | 306.6 | 612.4 | 266.26 | 263.65 | -2.61 |
| D CLK setup_rising fall_constraint | 2 4 | 306.6 | 866.0 | 346.71 | 343.35 | -3.37 |
| D CLK setup_rising fall_constraint | 2 5 | 306.6 | 1118.0 | 416.99 | 413.25 | -3.74 |
| D CLK setup_rising fall_constraint | 2 6 | 306.6 | 1369.3 | 480.36 | 476.59 | -3.77 |
| D CLK setup_rising fall_constraint | 3 0 | 612.4 | 16.3 | -28.64 | -30.06 | -1.42 |
| D CLK setup_rising fall_constraint | 3 1 | 612.4 | 115.3 | 14.26 | 13.26 | -1.01 |
| D CLK setup_rising fall_constraint | 3 2 | 612.4 | 306.6 | 94.19 | 95.96 | +1.77 |
| D CLK setup_rising fall_constraint | 3 3 | 612.4 | 612.4 | 209.08 | 209.53 | +0.46 |
| D CLK setup_rising fall_constraint | 3 4 | 612.4 | 866.0 | 288.85 | 288.60 | -0.25 |
| D CLK setup_rising fall_constraint | 3 5 | 612.4 | 1118.0 | 358.82 | 358.41 | -0.41 |
| D CLK setup_rising fall_constraint | 3 6 | 612.4 | 1369.3 | 422.17 | 421.57 | -0.60 |
| D CLK setup_rising fall_constraint | 4 0 | 866.0 | 16.3 | -60.12 | -61.21 | -1.10 |
| D CLK setup_rising fall_constraint | 4 1 | 866.0 | 115.3 | -16.82 | -17.45 | -0.63 |
| D CLK setup_rising fall_constraint | 4 2 | 866.0 | 306.6 | 62.68 | 64.84 | +2.15 |
| D CLK setup_rising fall_constraint | 4 3 | 866.0 | 612.4 | 176.50 | 177.41 | +0.91 |
| D CLK setup_rising fall_constraint | 4 4 | 866.0 | 866.0 | 255.74 | 255.98 | +0.24 |
| D CLK setup_rising fall_constraint | 4 5 | 866.0 | 1118.0 | 325.48 | 325.49 | +0.01 |
| D CLK setup_rising fall_constraint | 4 6 | 866.0 | 1369.3 | 388.76 | 388.55 | -0.20 |
| D CLK setup_rising fall_constraint | 5 0 | 1118.0 | 16.3 | -84.75 | -85.63 | -0.88 |
| D CLK setup_rising fall_constraint | 5 1 | 1118.0 | 115.3 | -41.31 | -41.70 | -0.40 |
| D CLK setup_rising fall_constraint | 5 2 | 1118.0 | 306.6 | 37.88 | 40.14 | +2.27 |
| D CLK setup_rising fall_constraint | 5 3 | 1118.0 | 612.4 | 150.93 | 152.04 | +1.11 |
| D CLK setup_rising fall_constraint | 5 4 | 1118.0 | 866.0 | 229.74 | 230.17 | +0.43 |
| D CLK setup_rising fall_constraint | 5 5 | 1118.0 | 1118.0 | 299.20 | 299.42 | +0.22 |
| D CLK setup_rising fall_constraint | 5 6 | 1118.0 | 1369.3 | 362.29 | 362.24 | -0.05 |
| D CLK setup_rising fall_constraint | 6 0 | 1369.3 | 16.3 | -104.58 | -105.30 | -0.71 |
| D CLK setup_rising fall_constraint | 6 1 | 1369.3 | 115.3 | -61.20 | -61.53 | -0.33 |
| D CLK setup_rising fall_constraint | 6 2 | 1369.3 | 306.6 | 17.62 | 19.99 | +2.37 |
| D CLK setup_rising fall_constraint | 6 3 | 1369.3 | 612.4 | 130.07 | 131.40 | +1.33 |
| D CLK setup_rising fall_constraint | 6 4 | 1369.3 | 866.0 | 208.53 | 209.09 | +0.56 |
| D CLK setup_rising fall_constraint | 6 5 | 1369.3 | 1118.0 | 277.72 | 278.08 | +0.36 |
| D CLK setup_rising fall_constraint | 6 6 | 1369.3 | 1369.3 | 340.60 | 340.68 | +0.08 |
| D CLK setup_rising rise_constraint | 0 0 | 16.3 | 16.3 | 68.20 | 67.99 | -0.20 |
| D CLK setup_rising rise_constraint | 0 1 | 16.3 | 115.3 | 101.68 | 102.25 | +0.57 |
| D CLK setup_rising rise_constraint | 0 2 | 16.3 | 306.6 | 148.24 | 152.19 | +3.95 |
| D CLK setup_rising rise_constraint | 0 3 | 16.3 | 612.4 | 203.20 | 204.47 | +1.27 |
| D CLK setup_rising rise_constraint | 0 4 | 16.3 | 866.0 | 234.35 | 235.16 | +0.80 |
| D CLK setup_rising rise_constraint | 0 5 | 16.3 | 1118.0 | 258.39 | 259.00 | +0.61 |
| D CLK setup_rising rise_constraint | 0 6 | 16.3 | 1369.3 | 277.68 | 278.18 | +0.50 |
| D CLK setup_rising rise_constraint | 1 0 | 115.3 | 16.3 | 37.80 | 35.59 | -2.21 |
| D CLK setup_rising rise_constraint | 1 1 | 115.3 | 115.3 | 71.28 | 70.55 | -0.73 |
| D CLK setup_rising rise_constraint | 1 2 | 115.3 | 306.6 | 116.52 | 117.99 | +1.47 |
| D CLK setup_rising rise_constraint | 1 3 | 115.3 | 612.4 | 169.13 | 167.46 | -1.67 |
| D CLK setup_rising rise_constraint | 1 4 | 115.3 | 866.0 | 198.94 | 196.94 | -1.99 |
| D CLK setup_rising rise_constraint | 1 5 | 115.3 | 1118.0 | 222.00 | 219.89 | -2.11 |
| D CLK setup_rising rise_constraint | 1 6 | 115.3 | 1369.3 | 240.55 | 238.28 | -2.28 |
| D CLK setup_rising rise_constraint | 2 0 | 306.6 | 16.3 | 9.63 | 6.71 | -2.93 |
| D CLK setup_rising rise_constraint | 2 1 | 306.6 | 115.3 | 42.46 | 40.81 | -1.65 |
| D CLK setup_rising rise_constraint | 2 2 | 306.6 | 306.6 | 85.41 | 86.02 | +0.61 |
| D CLK setup_rising rise_constraint | 2 3 | 306.6 | 612.4 | 134.56 | 131.69 | -2.86 |
| D CLK setup_rising rise_constraint | 2 4 | 306.6 | 866.0 | 162.18 | 158.72 | -3.45 |
| D CLK setup_rising rise_constraint | 2 5 | 306.6 | 1118.0 | 183.57 | 179.73 | -3.84 |
| D CLK setup_rising rise_constraint | 2 6 | 306.6 | 1369.3 | 200.76 | 196.45 | -4.31 |
| D CLK setup_rising rise_constraint | 3 0 | 612.4 | 16.3 | -17.11 | -17.80 | -0.69 |
| D CLK setup_rising rise_constraint | 3 1 | 612.4 | 115.3 | 14.72 | 15.39 | +0.67 |
| D CLK setup_rising rise_constraint | 3 2 | 612.4 | 306.6 | 56.09 | 59.35 | +3.26 |
| D CLK setup_rising rise_constraint | 3 3 | 612.4 | 612.4 | 102.93 | 103.22 | +0.29 |
| D CLK setup_rising rise_constraint | 3 4 | 612.4 | 866.0 | 128.89 | 128.66 | -0.23 |
| D CLK setup_rising rise_constraint | 3 5 | 612.4 | 1118.0 | 148.95 | 148.50 | -0.45 |
| D CLK setup_rising rise_constraint | 3 6 | 612.4 | 1369.3 | 164.97 | 164.41 | -0.56 |
| D CLK setup_rising rise_constraint | 4 0 | 866.0 | 16.3 | -30.51 | -30.90 | -0.39 |
| D CLK setup_rising rise_constraint | 4 1 | 866.0 | 115.3 | 0.83 | 1.74 | +0.91 |
| D CLK setup_rising rise_constraint | 4 2 | 866.0 | 306.6 | 41.51 | 45.05 | +3.54 |
| D CLK setup_rising rise_constraint | 4 3 | 866.0 | 612.4 | 87.54 | 88.14 | +0.60 |
| D CLK setup_rising rise_constraint | 4 4 | 866.0 | 866.0 | 112.88 | 113.03 | +0.15 |
| D CLK setup_rising rise_constraint | 4 5 | 866.0 | 1118.0 | 132.33 | 132.24 | -0.09 |
| D CLK setup_rising rise_constraint | 4 6 | 866.0 | 1369.3 | 147.86 | 147.67 | -0.20 |
| D CLK setup_rising rise_constraint | 5 0 | 1118.0 | 16.3 | -40.14 | -40.38 | -0.24 |
| D CLK setup_rising rise_constraint | 5 1 | 1118.0 | 115.3 | -9.20 | -8.20 | +1.00 |
| D CLK setup_rising rise_constraint | 5 2 | 1118.0 | 306.6 | 30.96 | 34.64 | +3.68 |
| D CLK setup_rising rise_constraint | 5 3 | 1118.0 | 612.4 | 76.40 | 77.15 | +0.75 |
| D CLK setup_rising rise_constraint | 5 4 | 1118.0 | 866.0 | 101.34 | 101.65 | +0.31 |
| D CLK setup_rising rise_constraint | 5 5 | 1118.0 | 1118.0 | 120.40 | 120.51 | +0.11 |
| D CLK setup_rising rise_constraint | 5 6 | 1118.0 | 1369.3 | 135.56 | 135.55 | -0.01 |
| D CLK setup_rising rise_constraint | 6 0 | 1369.3 | 16.3 | -47.35 | -47.48 | -0.14 |
| D CLK setup_rising rise_constraint | 6 1 | 1369.3 | 115.3 | -16.74 | -15.71 | +1.04 |
| D CLK setup_rising rise_constraint | 6 2 | 1369.3 | 306.6 | 22.95 | 26.75 | +3.80 |
| D CLK setup_rising rise_constraint | 6 3 | 1369.3 | 612.4 | 67.93 | 68.86 | +0.93 |
| D CLK setup_rising rise_constraint | 6 4 | 1369.3 | 866.0 | 92.53 | 92.92 | +0.39 |
| D CLK setup_rising rise_constraint | 6 5 | 1369.3 | 1118.0 | 111.28 | 111.54 | +0.26 |
| D CLK setup_rising rise_constraint | 6 6 | 1369.3 | 1369.3 | 126.17 | 126.26 | +0.09 |
