# Index refinement of sky130_fd_sc_hd__dlclkp_1 at tt

`make lib` measures every table on its first grid (3 by 3 for constraints, 7 by 7 for delays) and then on candidate lines at the midpoints of its intervals. A line joins the table when one of its points lies more than 1.0 ps (constraints) or 2.5% (delays) from the table interpolated without it. The axes alternate until no line joins, and each first interval is split at most twice. Where a second split joins, the midpoints beside it are measured as check lines, which never join, and a check point off by more than the bound is a miss at the cap. Dropped and check lines count as seen, so the sweep never takes a point on them.

Made by `make refinement-report` from liberty/tt/refinement/sky130_fd_sc_hd__dlclkp_1.tcl, written by `make lib` from results that finished between 2026-12-20 20:03 UTC and 2026-12-20 20:12 UTC. The sweep section lists 0 points.

## Grids

Transients are counted from the iteration lines of the decks, without the settling run of each row.

| job | tables | first grid | final grid | measured points | decks | transients | transients per point | miss |
|---|---|---|---|---|---|---|---|---|
| clk_gclk | cell_rise, cell_fall, rise_transition, fall_transition | 7 by 7 | 8 by 7 | 153 | 4 | 153 | 1.0 | none |
| setup_rising_GATE_rise | rise_constraint | 3 by 3 | 9 by 9 | 225 | 7 | 1850 | 8.2 | 10.14 ps at 129.4 ps |
| setup_rising_GATE_fall | fall_constraint | 3 by 3 | 9 by 8 | 199 | 7 | 1626 | 8.2 | 3.06 ps at 344.0 ps |
| hold_rising_GATE_rise | rise_constraint | 3 by 3 | 8 by 9 | 199 | 8 | 1628 | 8.2 | 5.09 ps at 129.4 ps |
| hold_rising_GATE_fall | fall_constraint | 3 by 3 | 8 by 9 | 199 | 8 | 1628 | 8.2 | 5.00 ps at 344.0 ps |

## Candidate lines

Residuals are the largest over each line's points, against the table without the line.

| job | axis | position | level | round | status | largest residual | at |
|---|---|---|---|---|---|---|---|
| clk_gclk | input slew | 16.5 ps | 1 | 1 | dropped | 0.13% | 16.5 ps, 1.3 fF |
| clk_gclk | input slew | 38.1 ps | 1 | 1 | dropped | 0.14% | 38.1 ps, 8.74 fF |
| clk_gclk | input slew | 87.8 ps | 1 | 1 | dropped | 0.24% | 87.8 ps, 0.5 fF |
| clk_gclk | input slew | 162.4 ps | 2 | 3 | dropped | 2.01% | 162.4 ps, 0.5 fF |
| clk_gclk | input slew | 202.4 ps | 1 | 1 | joined | 2.58% | 202.4 ps, 0.5 fF |
| clk_gclk | input slew | 242.4 ps | 2 | 3 | dropped | 0.36% | 242.4 ps, 0.5 fF |
| clk_gclk | input slew | 466.5 ps | 1 | 1 | dropped | 2.07% | 466.5 ps, 0.5 fF |
| clk_gclk | input slew | 1075.4 ps | 1 | 1 | dropped | 2.43% | 1075.4 ps, 0.5 fF |
| clk_gclk | load | 0.899 fF | 1 | 2 | dropped | 0.35% | 122.5 ps, 0.899 fF |
| clk_gclk | load | 2.33 fF | 1 | 2 | dropped | 0.75% | 1500.0 ps, 2.33 fF |
| clk_gclk | load | 6.06 fF | 1 | 2 | dropped | 0.83% | 1500.0 ps, 6.06 fF |
| clk_gclk | load | 15.7 fF | 1 | 2 | dropped | 1.19% | 1500.0 ps, 15.7 fF |
| clk_gclk | load | 40.8 fF | 1 | 2 | dropped | 1.16% | 1500.0 ps, 40.8 fF |
| clk_gclk | load | 106 fF | 1 | 2 | dropped | 0.34% | 1500.0 ps, 106 fF |
| setup_rising_GATE_rise | clock slew | 18.3 ps | 3 | 5 | check | 2.62 ps | 18.3 ps, 10.0 ps |
| setup_rising_GATE_rise | clock slew | 26.6 ps | 2 | 3 | joined | 4.22 ps | 26.6 ps, 10.0 ps |
| setup_rising_GATE_rise | clock slew | 48.7 ps | 3 | 5 | check | 6.91 ps | 48.7 ps, 26.6 ps |
| setup_rising_GATE_rise | clock slew | 70.7 ps | 1 | 1 | joined | 65.05 ps | 70.7 ps, 10.0 ps |
| setup_rising_GATE_rise | clock slew | 129.4 ps | 3 | 5 | check | 4.14 ps | 129.4 ps, 188.0 ps |
| setup_rising_GATE_rise | clock slew | 188.0 ps | 2 | 3 | joined | 17.88 ps | 188.0 ps, 1500.0 ps |
| setup_rising_GATE_rise | clock slew | 344.0 ps | 3 | 5 | check | 6.26 ps | 344.0 ps, 1500.0 ps |
| setup_rising_GATE_rise | clock slew | 625.0 ps | 3 | 5 | check | 1.18 ps | 625.0 ps, 1500.0 ps |
| setup_rising_GATE_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.77 ps | 750.0 ps, 1000.0 ps |
| setup_rising_GATE_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.78 ps | 875.0 ps, 1000.0 ps |
| setup_rising_GATE_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 4.93 ps | 1000.0 ps, 1500.0 ps |
| setup_rising_GATE_rise | clock slew | 1125.0 ps | 3 | 5 | check | 0.69 ps | 1125.0 ps, 1000.0 ps |
| setup_rising_GATE_rise | clock slew | 1250.0 ps | 2 | 3 | joined | 1.09 ps | 1250.0 ps, 1000.0 ps |
| setup_rising_GATE_rise | clock slew | 1375.0 ps | 3 | 5 | check | 0.24 ps | 1375.0 ps, 500.0 ps |
| setup_rising_GATE_rise | data slew | 18.3 ps | 3 | 6 | check | 3.92 ps | 10.0 ps, 18.3 ps |
| setup_rising_GATE_rise | data slew | 26.6 ps | 2 | 4 | joined | 11.89 ps | 26.6 ps, 26.6 ps |
| setup_rising_GATE_rise | data slew | 48.7 ps | 3 | 6 | check | 8.25 ps | 26.6 ps, 48.7 ps |
| setup_rising_GATE_rise | data slew | 70.7 ps | 1 | 2 | joined | 81.14 ps | 10.0 ps, 70.7 ps |
| setup_rising_GATE_rise | data slew | 129.4 ps | 3 | 6 | check | 10.14 ps | 10.0 ps, 129.4 ps |
| setup_rising_GATE_rise | data slew | 188.0 ps | 2 | 4 | joined | 25.48 ps | 10.0 ps, 188.0 ps |
| setup_rising_GATE_rise | data slew | 344.0 ps | 3 | 6 | check | 4.09 ps | 10.0 ps, 344.0 ps |
| setup_rising_GATE_rise | data slew | 625.0 ps | 3 | 6 | check | 1.30 ps | 70.7 ps, 625.0 ps |
| setup_rising_GATE_rise | data slew | 750.0 ps | 2 | 4 | joined | 3.92 ps | 26.6 ps, 750.0 ps |
| setup_rising_GATE_rise | data slew | 875.0 ps | 3 | 6 | check | 0.82 ps | 10.0 ps, 875.0 ps |
| setup_rising_GATE_rise | data slew | 1000.0 ps | 1 | 2 | joined | 11.00 ps | 1000.0 ps, 1000.0 ps |
| setup_rising_GATE_rise | data slew | 1125.0 ps | 3 | 6 | check | 0.61 ps | 750.0 ps, 1125.0 ps |
| setup_rising_GATE_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.03 ps | 750.0 ps, 1250.0 ps |
| setup_rising_GATE_rise | data slew | 1375.0 ps | 3 | 6 | check | 0.46 ps | 188.0 ps, 1375.0 ps |
| setup_rising_GATE_fall | clock slew | 18.3 ps | 3 | 5 | check | 0.55 ps | 18.3 ps, 10.0 ps |
| setup_rising_GATE_fall | clock slew | 26.6 ps | 2 | 3 | joined | 1.03 ps | 26.6 ps, 10.0 ps |
| setup_rising_GATE_fall | clock slew | 48.7 ps | 3 | 5 | check | 0.27 ps | 48.7 ps, 1000.0 ps |
| setup_rising_GATE_fall | clock slew | 70.7 ps | 1 | 1 | joined | 8.15 ps | 70.7 ps, 1500.0 ps |
| setup_rising_GATE_fall | clock slew | 129.4 ps | 3 | 5 | check | 1.87 ps | 129.4 ps, 10.0 ps |
| setup_rising_GATE_fall | clock slew | 188.0 ps | 2 | 3 | joined | 8.04 ps | 188.0 ps, 500.0 ps |
| setup_rising_GATE_fall | clock slew | 344.0 ps | 3 | 5 | check | 3.06 ps | 344.0 ps, 1000.0 ps |
| setup_rising_GATE_fall | clock slew | 625.0 ps | 3 | 5 | check | 0.84 ps | 625.0 ps, 188.0 ps |
| setup_rising_GATE_fall | clock slew | 750.0 ps | 2 | 3 | joined | 2.55 ps | 750.0 ps, 1000.0 ps |
| setup_rising_GATE_fall | clock slew | 875.0 ps | 3 | 5 | check | 0.63 ps | 875.0 ps, 500.0 ps |
| setup_rising_GATE_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 7.52 ps | 1000.0 ps, 10.0 ps |
| setup_rising_GATE_fall | clock slew | 1125.0 ps | 3 | 5 | check | 0.41 ps | 1125.0 ps, 10.0 ps |
| setup_rising_GATE_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 1.28 ps | 1250.0 ps, 10.0 ps |
| setup_rising_GATE_fall | clock slew | 1375.0 ps | 3 | 5 | check | 0.36 ps | 1375.0 ps, 188.0 ps |
| setup_rising_GATE_fall | data slew | 26.6 ps | 2 | 4 | dropped | 0.67 ps | 26.6 ps, 26.6 ps |
| setup_rising_GATE_fall | data slew | 70.7 ps | 1 | 2 | joined | 4.00 ps | 1500.0 ps, 70.7 ps |
| setup_rising_GATE_fall | data slew | 129.4 ps | 3 | 6 | check | 0.38 ps | 1500.0 ps, 129.4 ps |
| setup_rising_GATE_fall | data slew | 188.0 ps | 2 | 4 | joined | 2.97 ps | 1500.0 ps, 188.0 ps |
| setup_rising_GATE_fall | data slew | 344.0 ps | 3 | 6 | check | 2.77 ps | 26.6 ps, 344.0 ps |
| setup_rising_GATE_fall | data slew | 625.0 ps | 3 | 6 | check | 1.14 ps | 1500.0 ps, 625.0 ps |
| setup_rising_GATE_fall | data slew | 750.0 ps | 2 | 4 | joined | 3.68 ps | 1500.0 ps, 750.0 ps |
| setup_rising_GATE_fall | data slew | 875.0 ps | 3 | 6 | check | 0.73 ps | 750.0 ps, 875.0 ps |
| setup_rising_GATE_fall | data slew | 1000.0 ps | 1 | 2 | joined | 10.18 ps | 1000.0 ps, 1000.0 ps |
| setup_rising_GATE_fall | data slew | 1125.0 ps | 3 | 6 | check | 0.57 ps | 1250.0 ps, 1125.0 ps |
| setup_rising_GATE_fall | data slew | 1250.0 ps | 2 | 4 | joined | 1.86 ps | 750.0 ps, 1250.0 ps |
| setup_rising_GATE_fall | data slew | 1375.0 ps | 3 | 6 | check | 0.39 ps | 1000.0 ps, 1375.0 ps |
| hold_rising_GATE_rise | clock slew | 18.3 ps | 3 | 5 | check | 2.91 ps | 18.3 ps, 10.0 ps |
| hold_rising_GATE_rise | clock slew | 26.6 ps | 2 | 3 | joined | 5.09 ps | 26.6 ps, 10.0 ps |
| hold_rising_GATE_rise | clock slew | 48.7 ps | 3 | 5 | check | 3.09 ps | 48.7 ps, 10.0 ps |
| hold_rising_GATE_rise | clock slew | 70.7 ps | 1 | 1 | joined | 27.09 ps | 70.7 ps, 10.0 ps |
| hold_rising_GATE_rise | clock slew | 129.4 ps | 3 | 5 | check | 1.91 ps | 129.4 ps, 1500.0 ps |
| hold_rising_GATE_rise | clock slew | 188.0 ps | 2 | 3 | joined | 9.90 ps | 188.0 ps, 1500.0 ps |
| hold_rising_GATE_rise | clock slew | 344.0 ps | 3 | 5 | check | 2.90 ps | 344.0 ps, 1250.0 ps |
| hold_rising_GATE_rise | clock slew | 625.0 ps | 3 | 5 | check | 0.90 ps | 625.0 ps, 1500.0 ps |
| hold_rising_GATE_rise | clock slew | 750.0 ps | 2 | 3 | joined | 2.90 ps | 750.0 ps, 1500.0 ps |
| hold_rising_GATE_rise | clock slew | 875.0 ps | 3 | 5 | check | 0.90 ps | 875.0 ps, 70.7 ps |
| hold_rising_GATE_rise | clock slew | 1000.0 ps | 1 | 1 | joined | 6.90 ps | 1000.0 ps, 1500.0 ps |
| hold_rising_GATE_rise | clock slew | 1250.0 ps | 2 | 5 | dropped | 0.90 ps | 1250.0 ps, 1500.0 ps |
| hold_rising_GATE_rise | data slew | 18.3 ps | 3 | 6 | check | 1.83 ps | 10.0 ps, 18.3 ps |
| hold_rising_GATE_rise | data slew | 26.6 ps | 2 | 4 | joined | 6.09 ps | 26.6 ps, 26.6 ps |
| hold_rising_GATE_rise | data slew | 48.7 ps | 3 | 6 | check | 5.09 ps | 10.0 ps, 48.7 ps |
| hold_rising_GATE_rise | data slew | 70.7 ps | 1 | 2 | joined | 41.09 ps | 10.0 ps, 70.7 ps |
| hold_rising_GATE_rise | data slew | 129.4 ps | 3 | 6 | check | 5.09 ps | 10.0 ps, 129.4 ps |
| hold_rising_GATE_rise | data slew | 188.0 ps | 2 | 4 | joined | 15.09 ps | 10.0 ps, 188.0 ps |
| hold_rising_GATE_rise | data slew | 344.0 ps | 3 | 6 | check | 4.09 ps | 70.7 ps, 344.0 ps |
| hold_rising_GATE_rise | data slew | 625.0 ps | 3 | 6 | check | 1.10 ps | 1000.0 ps, 625.0 ps |
| hold_rising_GATE_rise | data slew | 750.0 ps | 2 | 4 | joined | 4.09 ps | 70.7 ps, 750.0 ps |
| hold_rising_GATE_rise | data slew | 875.0 ps | 3 | 6 | check | 1.10 ps | 1500.0 ps, 875.0 ps |
| hold_rising_GATE_rise | data slew | 1000.0 ps | 1 | 2 | joined | 10.09 ps | 70.7 ps, 1000.0 ps |
| hold_rising_GATE_rise | data slew | 1125.0 ps | 3 | 6 | check | 1.10 ps | 1500.0 ps, 1125.0 ps |
| hold_rising_GATE_rise | data slew | 1250.0 ps | 2 | 4 | joined | 2.09 ps | 188.0 ps, 1250.0 ps |
| hold_rising_GATE_rise | data slew | 1375.0 ps | 3 | 6 | check | 1.10 ps | 750.0 ps, 1375.0 ps |
| hold_rising_GATE_fall | clock slew | 26.6 ps | 2 | 5 | dropped | 0.76 ps | 26.6 ps, 750.0 ps |
| hold_rising_GATE_fall | clock slew | 70.7 ps | 1 | 1 | joined | 10.00 ps | 70.7 ps, 10.0 ps |
| hold_rising_GATE_fall | clock slew | 129.4 ps | 3 | 5 | check | 3.00 ps | 129.4 ps, 26.6 ps |
| hold_rising_GATE_fall | clock slew | 188.0 ps | 2 | 3 | joined | 13.00 ps | 188.0 ps, 500.0 ps |
| hold_rising_GATE_fall | clock slew | 344.0 ps | 3 | 5 | check | 5.00 ps | 344.0 ps, 1000.0 ps |
| hold_rising_GATE_fall | clock slew | 625.0 ps | 3 | 5 | check | 1.00 ps | 625.0 ps, 26.6 ps |
| hold_rising_GATE_fall | clock slew | 750.0 ps | 2 | 3 | joined | 4.00 ps | 750.0 ps, 70.7 ps |
| hold_rising_GATE_fall | clock slew | 875.0 ps | 3 | 5 | check | 1.00 ps | 875.0 ps, 1500.0 ps |
| hold_rising_GATE_fall | clock slew | 1000.0 ps | 1 | 1 | joined | 10.00 ps | 1000.0 ps, 10.0 ps |
| hold_rising_GATE_fall | clock slew | 1125.0 ps | 3 | 5 | check | 1.00 ps | 1125.0 ps, 10.0 ps |
| hold_rising_GATE_fall | clock slew | 1250.0 ps | 2 | 3 | joined | 2.00 ps | 1250.0 ps, 500.0 ps |
| hold_rising_GATE_fall | clock slew | 1375.0 ps | 3 | 5 | check | 1.00 ps | 1375.0 ps, 70.7 ps |
| hold_rising_GATE_fall | data slew | 18.3 ps | 3 | 6 | check | 0.00 ps | 70.7 ps, 18.3 ps |
| hold_rising_GATE_fall | data slew | 26.6 ps | 2 | 4 | joined | 1.00 ps | 1250.0 ps, 26.6 ps |
| hold_rising_GATE_fall | data slew | 48.7 ps | 3 | 6 | check | 1.00 ps | 750.0 ps, 48.7 ps |
| hold_rising_GATE_fall | data slew | 70.7 ps | 1 | 2 | joined | 5.00 ps | 1500.0 ps, 70.7 ps |
| hold_rising_GATE_fall | data slew | 129.4 ps | 3 | 6 | check | 1.00 ps | 70.7 ps, 129.4 ps |
| hold_rising_GATE_fall | data slew | 188.0 ps | 2 | 4 | joined | 3.00 ps | 750.0 ps, 188.0 ps |
| hold_rising_GATE_fall | data slew | 344.0 ps | 3 | 6 | check | 2.00 ps | 188.0 ps, 344.0 ps |
| hold_rising_GATE_fall | data slew | 625.0 ps | 3 | 6 | check | 2.00 ps | 10.0 ps, 625.0 ps |
| hold_rising_GATE_fall | data slew | 750.0 ps | 2 | 4 | joined | 4.81 ps | 10.0 ps, 750.0 ps |
| hold_rising_GATE_fall | data slew | 875.0 ps | 3 | 6 | check | 1.00 ps | 70.7 ps, 875.0 ps |
| hold_rising_GATE_fall | data slew | 1000.0 ps | 1 | 2 | joined | 13.94 ps | 70.7 ps, 1000.0 ps |
| hold_rising_GATE_fall | data slew | 1125.0 ps | 3 | 6 | check | 1.00 ps | 500.0 ps, 1125.0 ps |
| hold_rising_GATE_fall | data slew | 1250.0 ps | 2 | 4 | joined | 2.00 ps | 188.0 ps, 1250.0 ps |
| hold_rising_GATE_fall | data slew | 1375.0 ps | 3 | 6 | check | 1.00 ps | 1000.0 ps, 1375.0 ps |

## Sweep

No sweep result was given, so this report holds no sweep point.
