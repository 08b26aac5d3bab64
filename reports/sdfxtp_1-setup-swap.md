# Rise and fall setup of sdfxtp_1 D

The swap fault of tests/faults/sdfxtp_1_setup_swap.patch writes the rise_constraint of sdfxtp_1 D setup_rising under the name fall_constraint and the other way round. signoff's rebuilt check can only catch it where the two tables differ by more than its tolerance of 1% or 0.5 ps, and we ask for more than 3 ps at (10 ps, 10 ps) and at (10 ps, 500 ps). The second point is where signoff's arcs check simulated both tables of the first grid (signoff run --only arcs of 2026-12-20 17:33 UTC on the first-grid sdfxtp_1 with clk_q, setup_rising_D and pin_capacitance, items setup/CLK-D/rise and setup/CLK-D/fall at slews CLK 10 ps, D 500 ps).

Made by `make swap-study` on 2026-12-20 17:33 UTC. The search values are the first-grid results of `make sample` in build/char-first/tt/sky130_fd_sc_hd__sdfxtp_1. The second simulation runs each point again at fixed offsets without bisection, with the sweep's own stimulus (a coarse window of 17 offsets at 16 ps steps and a fine one of 33 offsets at 1 ps steps), and takes the crossing of the pushout limit.

| clock slew (ps) | data slew (ps) | rise, search (ps) | fall, search (ps) | fall - rise, search (ps) | rise, second simulation (ps) | fall, second simulation (ps) | fall - rise, second simulation (ps) |
|---|---|---|---|---|---|---|---|
| 10 | 10 | 131.08 | 187.96 | +56.88 | 131.07 | 187.95 | +56.89 |
| 10 | 500 | 278.36 | 376.00 | +97.64 | 278.35 | 376.02 | +97.68 |

The smallest difference of the four is 56.88 ps, so the swap moves both points by more than 3 ps.
