# Budget

The plan set a budget for each stage of characterisation and CI. We measure it again from the first full cell, dfxtp_1 at tt, and size the CI sample from it. Each measured figure names the run that made it. All runs were on the same machine, with 8 cores and 24 GiB of memory, while other ngspice jobs shared it.

## Table

| item | budget | measured | run |
|---|---|---|---|
| ngspice start with the combined models | 7.9 s | 11.7 s and 12.2 s wall, 11.0 s and 11.2 s user | start deck, 2026-12-19 22:44 UTC, load 1.3 |
| | | 16.1 s wall, 12.1 s user | start deck, 2026-12-19 22:31 UTC, load 7.7 |
| one four-edge constraint transient | 0.3 to 0.9 s | 7.00 s at (1.5 ns, 1.5 ns), 80.6 ns of transient | `make bench`, 2026-12-19 22:40 UTC, load 7.2 (reports/benchmark.md) |
| | | 3.6 s on average over each constraint job, at a 5 ps step | sample run B |
| | | 7.0 to 7.2 s on average over each constraint job, at a 2 ps step | sample run A |
| one constraint point | 8 to 14 transients | 12 to 17 transients, with no widening | sample run B |
| one constraint table | 9 to 81 points | 9 points, since index refinement is not built | the first 3 by 3 grid |
| one constraint job, 3 by 3 | | 511 to 521 s wall for 140 transients | sample run B |
| CLK to Q job, 7 by 7 | | 476 s wall for 56 transients, at a 2 ps step | sample run B |
| pin capacitance job | | 17 s wall for 2 transients | sample run B |
| `make sample`, all of dfxtp_1 | | 521 s wall from the first deck to the cell Liberty, 2561 s of job time | sample run B |
| six cells at tt, `make lib` | 3 to 7 CPU hours | not yet measured | |
| one sweep point | 52 transients, about 30 s | not yet measured, the sweep is not built | |
| CI, 2 cores | under 60 minutes, aim 40 | not yet measured | `taskset -c 0,1 bash .ci/run` on a clean clone |
| ngspice memory per job | under 1 GB | 80.6 MB peak for 100 transients | `make bench`, 2026-12-19 22:40 UTC (reports/benchmark.md) |
| | | 79.1 MB peak | start deck, 2026-12-19 22:44 UTC |

## Runs

- The start deck loads the tt section of libs.tech/combined/sky130.lib.spice and the extracted dfxtp_1, with the `.spiceinit` of a characterisation job, and runs one operating point. We ran it as `/usr/bin/time ngspice -b deck.sp` in build/budget/start.
- Sample run B is `make -j8 sample` of 2026-12-19, whose decks started at 22:53:58 UTC, with constraint decks at a 5 ps time step and delay decks at 2 ps. All six jobs completed and the cell Liberty was written at 23:02:40. The load average was not recorded during it.
- Sample run A is `make -j8 sample` of 2026-12-19, whose decks started at 22:27:31 UTC at a load average of about 7, with constraint decks at 2 ps and delay decks at 1 ps. Its four constraint jobs each completed eight of their nine points and then stopped at (1.5 ns, 1.5 ns) with "output not settled before edge 2", after 884 to 907 s and 124 transients.
- Job times are the mtime of deck.log less that of deck.sp in each job folder. Transient counts are the "Initial Transient Solution" lines of each deck.log, and they include the 3 settling runs of a constraint job and the 7 of a delay job. The average per transient is the job time less one model load of 12 s, over the job's transients.
- The transient time of reports/benchmark.md is the difference between sweep decks of eleven offsets and of one offset at the same point, so the model load cancels. The report does not give the time step of its decks.

## Consequences

- A constraint transient costs four to eight times the top of the plan's range. The half period at a 1.5 ns clock slew grows to 9.76 ns with the settling time, so the transient at that point runs for 80 ns rather than the 22.5 to 27 ns of the plan.
- The 3 to 7 CPU hours of `make lib` must be estimated again from run B before the other cells are added. Its dfxtp_1 took 43 minutes of job time with 3 by 3 constraint tables, before any refinement.
- One sweep point of 52 transients at (1.5 ns, 1.5 ns) would take about 6 minutes at the 7.0 s per transient of reports/benchmark.md, not 30 s.
- The CI sample is all of dfxtp_1. If a job runs as fast on two cores as it did in run B, the sample needs about 21 minutes of the 60-minute CI budget before signoff starts. The CI timing row is filled from a timed run under `taskset -c 0,1`.
