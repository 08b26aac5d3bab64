# Index refinement of sky130_fd_sc_hd__dfrtp_4 at tt

`make lib` measures every table on its first grid (3 by 3 for constraints, 7 by 7 for delays) and then on candidate lines at the midpoints of its intervals. A line joins the table when one of its points lies more than 1.0 ps (constraints) or 2.5% (delays) from the table interpolated without it. The axes alternate until no line joins, and each first interval is split at most twice. Where a second split joins, the midpoints beside it are measured as check lines, which never join, and a check point off by more than the bound is a miss at the cap. Dropped and check lines count as seen, so the sweep never takes a point on them.

Made by `make refinement-report` from liberty/tt/refinement/sky130_fd_sc_hd__dfrtp_4.tcl, written by `make lib` from results that finished between 2026-12-21 08:04 UTC and 2026-12-21 08:24 UTC. The sweep section lists 0 points.

## Grids

Transients are counted from the iteration lines of the decks, without the settling run of each row.

| job | tables | first grid | final grid | measured points | decks | transients | transients per point | miss |
|---|---|---|---|---|---|---|---|---|
| clk_q | cell_rise, cell_fall, rise_transition, fall_transition | 7 by 7 | 7 by 7 | 133 | 3 | 133 | 1.0 | none |
| reset_q | cell_fall, fall_transition | 7 by 7 | 8 by 9 | 199 | 12 | 398 | 2.0 | none |
| setup_rising_D_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1443 | 8.2 | 4.59 ps at 344.0 ps |
| setup_rising_D_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1445 | 8.2 | 4.66 ps at 344.0 ps |
| hold_rising_D_rise | rise_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1443 | 8.2 | 4.29 ps at 344.0 ps |
| hold_rising_D_fall | fall_constraint | 3 by 3 | 8 by 8 | 176 | 8 | 1445 | 8.2 | 4.86 ps at 344.0 ps |

## Candidate lines

Residuals are the largest over each line's points, against the table without the line.

| job | axis | position | level | round | status | largest residual | at |
|---|---|---|---|---|---|---|---|
| clk_q | input slew | 16.5 ps | 1 | 1 | dropped | 0.23% | 16.5 ps, 1.61 fF |
| clk_q | input slew | 38.1 ps | 1 | 1 | dropped | 0.21% | 38.1 ps, 0.5 fF |
| clk_q | input slew | 87.8 ps | 1 | 1 | dropped | 0.14% | 87.8 ps, 0.5 fF |
| clk_q | input slew | 202.4 ps | 1 | 1 | dropped | 0.51% | 202.4 ps, 0.5 fF |
| clk_q | input slew | 466.5 ps | 1 | 1 | dropped | 0.89% | 466.5 ps, 0.5 fF |
| clk_q | input slew | 1075.4 ps | 1 | 1 | dropped | 1.25% | 1075.4 ps, 0.5 fF |
| clk_q | load | 1.05 fF | 1 | 2 | dropped | 0.31% | 1500.0 ps, 1.05 fF |
| clk_q | load | 3.39 fF | 1 | 2 | dropped | 0.62% | 1500.0 ps, 3.39 fF |
| clk_q | load | 10.9 fF | 1 | 2 | dropped | 1.11% | 650.7 ps, 10.9 fF |
| clk_q | load | 35 fF | 1 | 2 | dropped | 1.34% | 650.7 ps, 35 fF |
| clk_q | load | 112 fF | 1 | 2 | dropped | 0.85% | 10.0 ps, 112 fF |
| clk_q | load | 361 fF | 1 | 2 | dropped | 0.85% | 650.7 ps, 361 fF |
| reset_q | input slew | 16.5 ps | 1 | 3 | dropped | 0.15% | 16.5 ps, 112 fF |
| reset_q | input slew | 38.1 ps | 1 | 3 | dropped | 0.15% | 38.1 ps, 112 fF |
| reset_q | input slew | 87.8 ps | 1 | 3 | dropped | 0.11% | 87.8 ps, 35 fF |
| reset_q | input slew | 202.4 ps | 1 | 3 | dropped | 0.60% | 202.4 ps, 112 fF |
| reset_q | input slew | 466.5 ps | 1 | 3 | dropped | 2.37% | 466.5 ps, 0.5 fF |
| reset_q | input slew | 863.1 ps | 2 | 3 | dropped | 1.67% | 863.1 ps, 0.5 fF |
| reset_q | input slew | 1075.4 ps | 1 | 1 | joined | 2.93% | 1075.4 ps, 0.5 fF |
| reset_q | input slew | 1287.7 ps | 2 | 3 | dropped | 0.49% | 1287.7 ps, 0.5 fF |
| reset_q | load | 1.05 fF | 1 | 2 | dropped | 0.26% | 282.3 ps, 1.05 fF |
| reset_q | load | 3.39 fF | 1 | 2 | dropped | 0.58% | 650.7 ps, 3.39 fF |
| reset_q | load | 10.9 fF | 1 | 2 | dropped | 0.96% | 1075.4 ps, 10.9 fF |
| reset_q | load | 25.8 fF | 2 | 4 | dropped | 1.79% | 1500.0 ps, 25.8 fF |
| reset_q | load | 35 fF | 1 | 2 | joined | 3.42% | 1500.0 ps, 35 fF |
| reset_q | load | 44.2 fF | 2 | 4 | dropped | 0.36% | 1075.4 ps, 44.2 fF |
| reset_q | load | 82.9 fF | 2 | 4 | dropped | 0.87% | 1500.0 ps, 82.9 fF |
| reset_q | load | 112 fF | 1 | 2 | joined | 3.40% | 1500.0 ps, 112 fF |
| reset_q | load | 142 fF | 2 | 4 | dropped | 0.69% | 1500.0 ps, 142 fF |
| reset_q | load | 361 fF | 1 | 2 | dropped | 1.64% | 1500.0 ps, 361 fF |
| setup_rising_D_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.71 ps | 26.6 ps, 70.7 ps |
| setup_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 12.08 ps | 70.7 ps, 10.0 ps |
| setup_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.77 ps | 129.4 ps, 1000.0 ps |
| setup_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 14.40 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 4.59 ps | 344.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.99 ps | 625.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.98 ps | 750.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.51 ps | 875.0 ps, 500.0 ps |
| setup_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 7.72 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.37 ps | 1125.0 ps, 750.0 ps |
| setup_rising_D_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.28 ps | 1250.0 ps, 1500.0 ps |
| setup_rising_D_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.27 ps | 1375.0 ps, 1000.0 ps |
| setup_rising_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.18 ps | 70.7 ps, 26.6 ps |
| setup_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 7.67 ps | 500.0 ps, 70.7 ps |
| setup_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 1.43 ps | 500.0 ps, 129.4 ps |
| setup_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 9.39 ps | 188.0 ps, 188.0 ps |
| setup_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 4.35 ps | 10.0 ps, 344.0 ps |
| setup_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.30 ps | 10.0 ps, 625.0 ps |
| setup_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 4.19 ps | 10.0 ps, 750.0 ps |
| setup_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.80 ps | 10.0 ps, 875.0 ps |
| setup_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 11.62 ps | 10.0 ps, 1000.0 ps |
| setup_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.57 ps | 70.7 ps, 1125.0 ps |
| setup_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 1.98 ps | 10.0 ps, 1250.0 ps |
| setup_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.47 ps | 70.7 ps, 1375.0 ps |
| setup_rising_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.72 ps | 26.6 ps, 10.0 ps |
| setup_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 7.65 ps | 70.7 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.24 ps | 129.4 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 10.47 ps | 188.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.66 ps | 344.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.25 ps | 625.0 ps, 750.0 ps |
| setup_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 4.01 ps | 750.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.90 ps | 875.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 11.24 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.64 ps | 1125.0 ps, 1000.0 ps |
| setup_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 2.00 ps | 1250.0 ps, 1500.0 ps |
| setup_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.43 ps | 1375.0 ps, 1000.0 ps |
| setup_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.62 ps | 70.7 ps, 26.6 ps |
| setup_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 1.21 ps | 1500.0 ps, 70.7 ps |
| setup_rising_D_fall | data slew | 129.4 ps | 3 | 6 | check | 0.27 ps | 188.0 ps, 129.4 ps |
| setup_rising_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 4.59 ps | 1500.0 ps, 188.0 ps |
| setup_rising_D_fall | data slew | 344.0 ps | 3 | 6 | check | 3.44 ps | 70.7 ps, 344.0 ps |
| setup_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 1.84 ps | 10.0 ps, 625.0 ps |
| setup_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 5.88 ps | 10.0 ps, 750.0 ps |
| setup_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.15 ps | 10.0 ps, 875.0 ps |
| setup_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 16.84 ps | 10.0 ps, 1000.0 ps |
| setup_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.85 ps | 500.0 ps, 1125.0 ps |
| setup_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.97 ps | 10.0 ps, 1250.0 ps |
| setup_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.68 ps | 70.7 ps, 1375.0 ps |
| hold_rising_D_rise | clock slew | 26.6 ps | 2 | 5 | dropped | 0.57 ps | 26.6 ps, 70.7 ps |
| hold_rising_D_rise | clock slew | 70.7 ps | 1 | 1 | joined | 10.55 ps | 70.7 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 129.4 ps | 3 | 5 | check | 2.08 ps | 129.4 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 188.0 ps | 2 | 3 | joined | 9.13 ps | 188.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 344.0 ps | 3 | 5 | check | 3.12 ps | 344.0 ps, 1000.0 ps |
| hold_rising_D_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.84 ps | 625.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.43 ps | 750.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.46 ps | 875.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 6.68 ps | 1000.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.36 ps | 1125.0 ps, 188.0 ps |
| hold_rising_D_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.16 ps | 1250.0 ps, 1500.0 ps |
| hold_rising_D_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.27 ps | 1375.0 ps, 70.7 ps |
| hold_rising_D_rise | data slew | 26.6 ps | 2 | 4 | dropped | 0.16 ps | 1500.0 ps, 26.6 ps |
| hold_rising_D_rise | data slew | 70.7 ps | 1 | 2 | joined | 9.00 ps | 70.7 ps, 70.7 ps |
| hold_rising_D_rise | data slew | 129.4 ps | 3 | 6 | check | 1.69 ps | 70.7 ps, 129.4 ps |
| hold_rising_D_rise | data slew | 188.0 ps | 2 | 4 | joined | 10.31 ps | 188.0 ps, 188.0 ps |
| hold_rising_D_rise | data slew | 344.0 ps | 3 | 6 | check | 4.29 ps | 1500.0 ps, 344.0 ps |
| hold_rising_D_rise | data slew | 625.0 ps | 3 | 6 | check | 1.17 ps | 10.0 ps, 625.0 ps |
| hold_rising_D_rise | data slew | 750.0 ps | 2 | 4 | joined | 3.79 ps | 10.0 ps, 750.0 ps |
| hold_rising_D_rise | data slew | 875.0 ps | 3 | 6 | check | 0.74 ps | 1000.0 ps, 875.0 ps |
| hold_rising_D_rise | data slew | 1000.0 ps | 1 | 2 | joined | 10.59 ps | 10.0 ps, 1000.0 ps |
| hold_rising_D_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.58 ps | 70.7 ps, 1125.0 ps |
| hold_rising_D_rise | data slew | 1250.0 ps | 2 | 4 | joined | 1.82 ps | 10.0 ps, 1250.0 ps |
| hold_rising_D_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.48 ps | 1250.0 ps, 1375.0 ps |
| hold_rising_D_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.98 ps | 26.6 ps, 1500.0 ps |
| hold_rising_D_fall | clock slew | 70.7 ps | 1 | 1 | joined | 6.36 ps | 70.7 ps, 500.0 ps |
| hold_rising_D_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.41 ps | 129.4 ps, 188.0 ps |
| hold_rising_D_fall | clock slew | 188.0 ps | 2 | 3 | joined | 8.96 ps | 188.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 344.0 ps | 3 | 5 | check | 4.27 ps | 344.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.19 ps | 625.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 750.0 ps | 2 | 3 | joined | 3.75 ps | 750.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.90 ps | 875.0 ps, 70.7 ps |
| hold_rising_D_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 10.43 ps | 1000.0 ps, 10.0 ps |
| hold_rising_D_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.54 ps | 1125.0 ps, 750.0 ps |
| hold_rising_D_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.74 ps | 1250.0 ps, 70.7 ps |
| hold_rising_D_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.39 ps | 1375.0 ps, 750.0 ps |
| hold_rising_D_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.65 ps | 10.0 ps, 26.6 ps |
| hold_rising_D_fall | data slew | 70.7 ps | 1 | 2 | joined | 2.94 ps | 500.0 ps, 70.7 ps |
| hold_rising_D_fall | data slew | 129.4 ps | 3 | 6 | check | 0.61 ps | 188.0 ps, 129.4 ps |
| hold_rising_D_fall | data slew | 188.0 ps | 2 | 4 | joined | 6.61 ps | 10.0 ps, 188.0 ps |
| hold_rising_D_fall | data slew | 344.0 ps | 3 | 6 | check | 4.86 ps | 10.0 ps, 344.0 ps |
| hold_rising_D_fall | data slew | 625.0 ps | 3 | 6 | check | 1.82 ps | 70.7 ps, 625.0 ps |
| hold_rising_D_fall | data slew | 750.0 ps | 2 | 4 | joined | 5.31 ps | 10.0 ps, 750.0 ps |
| hold_rising_D_fall | data slew | 875.0 ps | 3 | 6 | check | 1.25 ps | 10.0 ps, 875.0 ps |
| hold_rising_D_fall | data slew | 1000.0 ps | 1 | 2 | joined | 15.08 ps | 10.0 ps, 1000.0 ps |
| hold_rising_D_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.79 ps | 70.7 ps, 1125.0 ps |
| hold_rising_D_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.60 ps | 10.0 ps, 1250.0 ps |
| hold_rising_D_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.53 ps | 1000.0 ps, 1375.0 ps |

## Sweep

No sweep result was given, so this report holds no sweep point.
