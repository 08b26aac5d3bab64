# Index refinement of sky130_fd_sc_hd__dlxtp_1 at tt

`make lib` measures every table on its first grid (3 by 3 for constraints, 7 by 7 for delays) and then on candidate lines at the midpoints of its intervals. A line joins the table when one of its points lies more than 1.0 ps (constraints) or 2.5% (delays) from the table interpolated without it. The axes alternate until no line joins, and each first interval is split at most twice. Where a second split joins, the midpoints beside it are measured as check lines, which never join, and a check point off by more than the bound is a miss at the cap. Dropped and check lines count as seen, so the sweep never takes a point on them.

Made by `make refinement-report` from liberty/tt/refinement/sky130_fd_sc_hd__dlxtp_1.tcl, written by `make lib` from results that finished between 2026-12-20 20:00 UTC and 2026-12-20 20:11 UTC. The sweep section lists 0 points.

## Grids

Transients are counted from the iteration lines of the decks, without the settling run of each row.

| job | tables | first grid | final grid | measured points | decks | transients | transients per point | miss |
|---|---|---|---|---|---|---|---|---|
| gate_q | cell_rise, cell_fall, rise_transition, fall_transition | 7 by 7 | 7 by 7 | 133 | 3 | 133 | 1.0 | none |
| d_q | cell_rise, cell_fall, rise_transition, fall_transition | 7 by 7 | 7 by 7 | 133 | 3 | 133 | 1.0 | none |
| setup_falling_D_rise | rise_constraint | 3 by 3 | 7 by 8 | 153 | 8 | 1252 | 8.2 | 4.38 ps at 344.0 ps |
| setup_falling_D_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1444 | 8.2 | 5.98 ps at 344.0 ps |
| hold_falling_D_rise | rise_constraint | 3 by 3 | 7 by 8 | 153 | 8 | 1256 | 8.2 | 3.80 ps at 344.0 ps |
| hold_falling_D_fall | fall_constraint | 3 by 3 | 9 by 8 | 199 | 7 | 1630 | 8.2 | 5.93 ps at 344.0 ps |

## Candidate lines

Residuals are the largest over each line's points, against the table without the line.

| job | axis | position | level | round | status | largest residual | at |
|---|---|---|---|---|---|---|---|
| gate_q | input slew | 16.5 ps | 1 | 1 | dropped | 0.17% | 16.5 ps, 0.5 fF |
| gate_q | input slew | 38.1 ps | 1 | 1 | dropped | 0.06% | 38.1 ps, 0.5 fF |
| gate_q | input slew | 87.8 ps | 1 | 1 | dropped | 0.15% | 87.8 ps, 0.5 fF |
| gate_q | input slew | 202.4 ps | 1 | 1 | dropped | 0.71% | 202.4 ps, 0.5 fF |
| gate_q | input slew | 466.5 ps | 1 | 1 | dropped | 1.05% | 466.5 ps, 0.5 fF |
| gate_q | input slew | 1075.4 ps | 1 | 1 | dropped | 1.48% | 1075.4 ps, 0.5 fF |
| gate_q | load | 0.904 fF | 1 | 2 | dropped | 0.36% | 650.7 ps, 0.904 fF |
| gate_q | load | 2.36 fF | 1 | 2 | dropped | 0.50% | 53.1 ps, 2.36 fF |
| gate_q | load | 6.19 fF | 1 | 2 | dropped | 0.51% | 53.1 ps, 6.19 fF |
| gate_q | load | 16.2 fF | 1 | 2 | dropped | 0.47% | 53.1 ps, 16.2 fF |
| gate_q | load | 42.3 fF | 1 | 2 | dropped | 0.28% | 282.3 ps, 42.3 fF |
| gate_q | load | 111 fF | 1 | 2 | dropped | 0.02% | 1500.0 ps, 111 fF |
| d_q | input slew | 16.5 ps | 1 | 1 | dropped | 0.37% | 16.5 ps, 0.5 fF |
| d_q | input slew | 38.1 ps | 1 | 1 | dropped | 0.11% | 38.1 ps, 8.95 fF |
| d_q | input slew | 87.8 ps | 1 | 1 | dropped | 0.34% | 87.8 ps, 0.5 fF |
| d_q | input slew | 202.4 ps | 1 | 1 | dropped | 0.92% | 202.4 ps, 0.5 fF |
| d_q | input slew | 466.5 ps | 1 | 1 | dropped | 1.22% | 466.5 ps, 0.5 fF |
| d_q | input slew | 1075.4 ps | 1 | 1 | dropped | 1.36% | 1075.4 ps, 0.5 fF |
| d_q | load | 0.904 fF | 1 | 2 | dropped | 0.64% | 122.5 ps, 0.904 fF |
| d_q | load | 2.36 fF | 1 | 2 | dropped | 0.54% | 650.7 ps, 2.36 fF |
| d_q | load | 6.19 fF | 1 | 2 | dropped | 0.47% | 122.5 ps, 6.19 fF |
| d_q | load | 16.2 fF | 1 | 2 | dropped | 0.46% | 53.1 ps, 16.2 fF |
| d_q | load | 42.3 fF | 1 | 2 | dropped | 0.28% | 53.1 ps, 42.3 fF |
| d_q | load | 111 fF | 1 | 2 | dropped | 0.01% | 23.1 ps, 111 fF |
| setup_falling_D_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.43 ps | 26.6 ps, 70.7 ps |
| setup_falling_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 13.01 ps | 70.7 ps, 10.0 ps |
| setup_falling_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.64 ps | 129.4 ps, 10.0 ps |
| setup_falling_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 13.13 ps | 188.0 ps, 70.7 ps |
| setup_falling_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 4.38 ps | 344.0 ps, 1500.0 ps |
| setup_falling_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.81 ps | 625.0 ps, 1500.0 ps |
| setup_falling_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.17 ps | 750.0 ps, 1500.0 ps |
| setup_falling_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.37 ps | 875.0 ps, 1000.0 ps |
| setup_falling_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 4.81 ps | 1000.0 ps, 1500.0 ps |
| setup_falling_D_rise | clock slew | 1250.0 ps | 2 | 5 | dropped | 0.74 ps | 1250.0 ps, 70.7 ps |
| setup_falling_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.47 ps | 1500.0 ps, 26.6 ps |
| setup_falling_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 10.44 ps | 10.0 ps, 70.7 ps |
| setup_falling_D_rise | data slew | 129.4 ps | 3 | 6 | check | 2.19 ps | 188.0 ps, 129.4 ps |
| setup_falling_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 9.56 ps | 10.0 ps, 188.0 ps |
| setup_falling_D_rise | data slew | 344.0 ps | 3 | 6 | check | 3.68 ps | 500.0 ps, 344.0 ps |
| setup_falling_D_rise | data slew | 625.0 ps | 3 | 6 | check | 0.86 ps | 70.7 ps, 625.0 ps |
| setup_falling_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 2.65 ps | 70.7 ps, 750.0 ps |
| setup_falling_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.62 ps | 70.7 ps, 875.0 ps |
| setup_falling_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 7.03 ps | 10.0 ps, 1000.0 ps |
| setup_falling_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.50 ps | 70.7 ps, 1125.0 ps |
| setup_falling_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 1.22 ps | 188.0 ps, 1250.0 ps |
| setup_falling_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.33 ps | 750.0 ps, 1375.0 ps |
| setup_falling_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.75 ps | 26.6 ps, 10.0 ps |
| setup_falling_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 3.28 ps | 70.7 ps, 500.0 ps |
| setup_falling_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 0.72 ps | 129.4 ps, 1250.0 ps |
| setup_falling_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 10.49 ps | 188.0 ps, 10.0 ps |
| setup_falling_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 5.98 ps | 344.0 ps, 1500.0 ps |
| setup_falling_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.70 ps | 625.0 ps, 1500.0 ps |
| setup_falling_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 5.08 ps | 750.0 ps, 1500.0 ps |
| setup_falling_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 1.00 ps | 875.0 ps, 188.0 ps |
| setup_falling_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 13.32 ps | 1000.0 ps, 1500.0 ps |
| setup_falling_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.69 ps | 1125.0 ps, 750.0 ps |
| setup_falling_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 2.09 ps | 1250.0 ps, 1000.0 ps |
| setup_falling_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.50 ps | 1375.0 ps, 1250.0 ps |
| setup_falling_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.89 ps | 188.0 ps, 26.6 ps |
| setup_falling_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 5.63 ps | 1000.0 ps, 70.7 ps |
| setup_falling_D_fall | data slew | 129.4 ps | 3 | 6 | check | 1.84 ps | 1500.0 ps, 129.4 ps |
| setup_falling_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 11.96 ps | 500.0 ps, 188.0 ps |
| setup_falling_D_fall | data slew | 344.0 ps | 3 | 6 | check | 5.04 ps | 1000.0 ps, 344.0 ps |
| setup_falling_D_fall | data slew | 625.0 ps | 3 | 6 | check | 1.25 ps | 500.0 ps, 625.0 ps |
| setup_falling_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 3.77 ps | 10.0 ps, 750.0 ps |
| setup_falling_D_fall | data slew | 875.0 ps | 3 | 6 | check | 0.78 ps | 10.0 ps, 875.0 ps |
| setup_falling_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 9.90 ps | 10.0 ps, 1000.0 ps |
| setup_falling_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.50 ps | 188.0 ps, 1125.0 ps |
| setup_falling_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 1.61 ps | 70.7 ps, 1250.0 ps |
| setup_falling_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.36 ps | 1500.0 ps, 1375.0 ps |
| hold_falling_D_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.38 ps | 26.6 ps, 70.7 ps |
| hold_falling_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 10.48 ps | 70.7 ps, 500.0 ps |
| hold_falling_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.19 ps | 129.4 ps, 70.7 ps |
| hold_falling_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 10.71 ps | 188.0 ps, 500.0 ps |
| hold_falling_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 3.62 ps | 344.0 ps, 1250.0 ps |
| hold_falling_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.68 ps | 625.0 ps, 1250.0 ps |
| hold_falling_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 1.82 ps | 750.0 ps, 1500.0 ps |
| hold_falling_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.36 ps | 875.0 ps, 1250.0 ps |
| hold_falling_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 4.25 ps | 1000.0 ps, 1500.0 ps |
| hold_falling_D_rise | clock slew | 1250.0 ps | 2 | 5 | dropped | 0.73 ps | 1250.0 ps, 70.7 ps |
| hold_falling_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.36 ps | 1000.0 ps, 26.6 ps |
| hold_falling_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 11.05 ps | 10.0 ps, 70.7 ps |
| hold_falling_D_rise | data slew | 129.4 ps | 3 | 6 | check | 2.23 ps | 750.0 ps, 129.4 ps |
| hold_falling_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 10.34 ps | 750.0 ps, 188.0 ps |
| hold_falling_D_rise | data slew | 344.0 ps | 3 | 6 | check | 3.80 ps | 500.0 ps, 344.0 ps |
| hold_falling_D_rise | data slew | 625.0 ps | 3 | 6 | check | 0.98 ps | 10.0 ps, 625.0 ps |
| hold_falling_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 2.65 ps | 1500.0 ps, 750.0 ps |
| hold_falling_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.62 ps | 188.0 ps, 875.0 ps |
| hold_falling_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 7.31 ps | 1500.0 ps, 1000.0 ps |
| hold_falling_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.39 ps | 1500.0 ps, 1125.0 ps |
| hold_falling_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 1.28 ps | 188.0 ps, 1250.0 ps |
| hold_falling_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.33 ps | 70.7 ps, 1375.0 ps |
| hold_falling_D_fall | clock slew | 18.3 ps | 3 | 5 | check | 0.08 ps | 18.3 ps, 500.0 ps |
| hold_falling_D_fall | clock slew | 26.6 ps | 2 | 3 | joined | 1.07 ps | 26.6 ps, 10.0 ps |
| hold_falling_D_fall | clock slew | 48.7 ps | 3 | 5 | check | 0.08 ps | 48.7 ps, 1000.0 ps |
| hold_falling_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 3.92 ps | 70.7 ps, 10.0 ps |
| hold_falling_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 0.92 ps | 129.4 ps, 10.0 ps |
| hold_falling_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 10.92 ps | 188.0 ps, 1500.0 ps |
| hold_falling_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 5.93 ps | 344.0 ps, 750.0 ps |
| hold_falling_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.92 ps | 625.0 ps, 750.0 ps |
| hold_falling_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 4.92 ps | 750.0 ps, 10.0 ps |
| hold_falling_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.93 ps | 875.0 ps, 1000.0 ps |
| hold_falling_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 12.92 ps | 1000.0 ps, 1500.0 ps |
| hold_falling_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.92 ps | 1125.0 ps, 500.0 ps |
| hold_falling_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.94 ps | 1250.0 ps, 1000.0 ps |
| hold_falling_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.92 ps | 1375.0 ps, 500.0 ps |
| hold_falling_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.94 ps | 188.0 ps, 26.6 ps |
| hold_falling_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 6.08 ps | 70.7 ps, 70.7 ps |
| hold_falling_D_fall | data slew | 129.4 ps | 3 | 6 | check | 2.08 ps | 70.7 ps, 129.4 ps |
| hold_falling_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 13.02 ps | 500.0 ps, 188.0 ps |
| hold_falling_D_fall | data slew | 344.0 ps | 3 | 6 | check | 5.08 ps | 750.0 ps, 344.0 ps |
| hold_falling_D_fall | data slew | 625.0 ps | 3 | 6 | check | 2.05 ps | 26.6 ps, 625.0 ps |
| hold_falling_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 4.08 ps | 26.6 ps, 750.0 ps |
| hold_falling_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.08 ps | 26.6 ps, 875.0 ps |
| hold_falling_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 10.08 ps | 10.0 ps, 1000.0 ps |
| hold_falling_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 1.05 ps | 500.0 ps, 1125.0 ps |
| hold_falling_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.07 ps | 188.0 ps, 1250.0 ps |
| hold_falling_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 1.04 ps | 500.0 ps, 1375.0 ps |

## Sweep

No sweep result was given, so this report holds no sweep point.
