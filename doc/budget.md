# Budget

The plan set a budget for each stage of characterisation and CI. We measure it again from the first full cell, dfxtp_1 at tt, and size the CI sample from it. Each measured figure names the run that made it. All runs were on the same machine, with 8 cores and 24 GiB of memory, while other ngspice jobs shared it, so the load average is given with each.

## Table

| item | budget | measured | run |
|---|---|---|---|
| ngspice start with the combined models | 7.9 s | 11.7 s and 12.2 s wall, 11.0 s and 11.2 s user | start deck, 2026-12-19 22:44 UTC, load 1.3 |
| | | 16.1 s wall, 12.1 s user | start deck, 2026-12-19 22:31 UTC, load 7.7 |
| one four-edge constraint transient | 0.3 to 0.9 s | 7.00 s at (1.5 ns, 1.5 ns), 80.6 ns of transient | `make bench`, 2026-12-19 22:40 UTC, load 7.2 (reports/benchmark.md) |
| | | 7.0 to 7.2 s on average over each constraint job | `make sample`, 2026-12-19 22:27 UTC, load about 7 |
| one constraint point | 8 to 14 transients | 12 to 16 transients and no widening in the 8 complete points of each table | `make sample`, 2026-12-19 22:27 UTC |
| one constraint table | 9 to 81 points | 9 points, since index refinement is not built | the first 3 by 3 grid |
| one constraint table job | | none complete, each of the four stopped at its ninth point after 884 to 907 s | `make sample`, 2026-12-19 22:27 UTC |
| CLK to Q job, 7 by 7 | | 860 s wall for 56 transients | `make sample`, 2026-12-19 22:27 UTC |
| pin capacitance job | | 15 s wall for 2 transients | `make sample`, 2026-12-19 22:26 UTC |
| six cells at tt, `make lib` | 3 to 7 CPU hours | not yet measured | |
| one sweep point | 52 transients, about 30 s | not yet measured, the sweep is not built | |
| CI, 2 cores | under 60 minutes, aim 40 | not yet measured | `taskset -c 0,1 bash .ci/run` on a clean clone |
| ngspice memory per job | under 1 GB | 80.6 MB peak for 100 transients | `make bench`, 2026-12-19 22:40 UTC (reports/benchmark.md) |
| | | 79.1 MB peak | start deck, 2026-12-19 22:44 UTC |

## Runs

- The start deck loads the tt section of libs.tech/combined/sky130.lib.spice and the extracted dfxtp_1, with the `.spiceinit` of a characterisation job, and runs one operating point. We ran it as `/usr/bin/time ngspice -b deck.sp` in build/budget/start.
- `make sample` ran as `make -j8 sample`, with its output in build/sample.out. Its decks used a time step of 2 ps for constraints and 1 ps for delays. The decks have since moved to 5 ps and 2 ps, so these job times are to be measured again. Job times are the mtime of deck.log less that of deck.sp in each job folder, and transient counts are the "Initial Transient Solution" lines of each deck.log.
- In that run the four constraint jobs (setup_rising and hold_rising of D, rise and fall) each completed eight of their nine points and stopped at (1.5 ns, 1.5 ns) with "output not settled before edge 2". The average per transient is the job time less one model load of 12 s, over the job's 124 transients, 3 of them settling runs.
- The transient time of reports/benchmark.md is the difference between sweep decks of eleven offsets and of one offset at the same point, so the model load cancels.

## Consequences

- A transient costs about eight times the top of the plan's range. The half period at a 1.5 ns clock slew grows to 9.77 ns with the settling time, so the transient runs for 80 ns rather than the 22.5 to 27 ns of the plan, and it ran at 87 ms per ns of transient against the plan's 33.6 ms at a 5 ps step, on a loaded machine. reports/benchmark.md does not give the time step of its decks. The 3 to 7 CPU hours of `make lib` must be estimated again from a complete dfxtp_1 run before the other cells are added.
- One sweep point of 52 transients at (1.5 ns, 1.5 ns) would take about 6 minutes at the measured 7.0 s per transient, not 30 s.
- The CI sample is all of dfxtp_1. Its five jobs took 74 minutes of job time together in that run, with the last point of each constraint table missing. If a job runs as fast on two cores as it did here, at the 2 ps step of that run, the sample alone needs more than 37 minutes of the 60-minute CI budget before signoff starts. The CI timing row is filled from a timed run under `taskset -c 0,1`.
