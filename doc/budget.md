# Budget

The plan set a budget for each stage of characterisation and CI. We measured it again from the first full cell, dfxtp_1 at tt, and sized the CI sample from it. Each figure names the run that made it. All runs were on one machine with 8 cores and 24 GiB of memory.

## Table

| item | budget | measured | run |
|---|---|---|---|
| ngspice start with the combined models | 7.9 s | 11.7 s wall, 11.0 s user | start deck, 2026-12-19 22:44 UTC |
| one four-edge constraint transient | 0.3 to 0.9 s | 0.94 s at (1.5 ns, 1.5 ns) for 81.1 ns of transient, 11.7 ms per ns, on the netlist with stress values; 1.50 s for 80.8 ns in the run of 2026-12-19 23:39 UTC, under a load of 3.9 | `make bench`, 2026-12-20 12:32 UTC (reports/benchmark.md) |
| one constraint point, full bracket | 8 to 14 transients | 12 to 17, median 16, no widening, over the 36 points of dfxtp_1 | sample run C |
| one constraint point, seeded search | 10 transients or fewer on average | 8.2 over the 176 measured points of each refined dfxtp_1 table (1442 to 1444 transients a table); 11.8 to 12.0 on the first 3 by 3 grid, whose neighbour seeds miss by up to 149 ps | `make lib` of 2026-12-20 15:45 UTC |
| one constraint table | 9 to 81 points | 8 by 8 = 64 in the table, 176 measured with the dropped and check lines, in 8 decks | `make lib` of 2026-12-20 15:45 UTC |
| one constraint job, 3 by 3 | | 152 to 166 s wall, 147 transients with the 3 settling runs | sample run C |
| one constraint job, refined | | 808 to 828 s wall, one job a core on 6 cores | `make lib` of 2026-12-20 15:45 UTC |
| one constraint job, refined, sdfxtp_1 and edfxtp_1 | | 977 to 1444 s wall for 153 to 225 measured points (8 by 7 to 9 by 9 in the table), 8.1 to 8.2 transients a point, one job a core on 6 cores | `make lib` of 2026-12-20 17:20 UTC |
| one constraint job, refined, worse of two cases (sdfxtp_1 SCE, edfxtp_1 DE) | | 2469 to 3292 s wall for 176 to 225 table points, one deck a case for each block, 16.3 to 16.4 transients a table point | `make lib` of 2026-12-20 17:20 UTC |
| one constraint job, refined, dlxtp_1 and dlclkp_1 | | 548 to 783 s wall for 153 to 225 measured points (7 by 8 to 9 by 9 in the table) | `make lib` of 2026-12-20 19:51 UTC and the jobs run after it |
| dfrtp_4, refined | | D constraint jobs 1333 to 1378 s wall, 8 by 8 each; CLK to Q 139 s, 7 by 7 kept up to 551 fF; pin capacitance 7 s; the cell in 23 min 0 s wall and 97 CPU minutes on 7 cores | the dfrtp_4 run of 2026-12-21 08:01 UTC (doc/caveats.md) |
| dfrtp_4 RESET_B to Q clear job, refined at 2.5%, CLK low and high | | 291 s wall, 199 points in 12 decks, one deck a case for each block, 398 transients; one index_1 line and two index_2 lines joined (8 by 9) | the dfrtp_4 run of 2026-12-21 08:01 UTC |
| delay jobs of dlxtp_1 and dlclkp_1, refined at 2.5% | | GATE to Q 105 s, D to Q 62 s, both 7 by 7 kept; CLK to GCLK 62 s, one index_1 line joined (8 by 7) | `make lib` of 2026-12-20 19:51 UTC and the jobs run after it |
| CLK to Q job, refined at 2.5% | | 98 s wall, 133 points in 3 decks, no line joined; 134 s for sdfxtp_1 and for edfxtp_1, 7 by 7 kept | `make lib` of 2026-12-20 15:45 UTC and of 17:20 UTC |
| CLK to Q job, 7 by 7 | | 69 s wall for 56 transients | sample run C |
| pin capacitance job | | 12 s wall for 2 transients | sample run C |
| `make sample`, all of dfxtp_1 | | 172 s wall and 12.0 minutes of CPU on 8 cores, 420 s wall on 2 cores | sample run C, CI run 1 |
| `signoff run signoff/suture.toml` | | 210 s wall on 8 cores, 436 s on 2 cores, of which the faults take 200 s and 425 s | signoff run of 2026-12-19 23:21 UTC, CI run 1 |
| six cells at tt, `make lib` | 8 to 10 CPU hours | not yet measured for six cells. dfxtp_1 refined: 13 min 50 s wall on 6 cores, about 57 CPU minutes (the sum of its job times). sdfxtp_1 and edfxtp_1 refined: 1 h 49 min wall on 6 cores and 10.4 CPU hours, the sum of their 24 job times, of which the 8 jobs of two cases take 5.9 hours. dlxtp_1 and dlclkp_1 refined: 1.6 CPU hours, the sum of their 13 job times. dfrtp_4 without its clear arc: 1.4 CPU hours, and its clear job, run on its own afterwards, 2 CPU minutes more. The six cells together: 14.4 CPU hours | `make lib` of 2026-12-20 15:45 UTC, of 17:20 UTC, of 19:51 UTC and of 20:44 UTC |
| one sweep point | 52 transients, 30 to 80 s | 52 transients with the settling runs (tests/sweep.test sweep-53); 24 to 55 s wall a point, 196 points in 23 min 21 s on 6 cores | `make sweep-release` of 2026-12-20 16:01 UTC |
| read the 13 MB tt Liberty | under 4 s, goal 2 times OpenSTA's time | 1.35 s as a whole process, 2.37 times OpenSTA's 0.57 s; 1.47 s with a licence comment in front | `make bench-read`, 2026-12-20 23:22 UTC (reports/liberty-read-benchmark.md) |
| `make roundtrip`, the 18 kit Liberty files | | 24.2 s wall on 2 cores, 28.8 s in CI run 5 | CI run 4, CI run 5 |
| `make edit-roundtrip`, split and merge, rename and scale_units of the tt file and back | | 13.7 s wall on 2 cores | CI run 5 |
| Python tests, 18 liberty-parser comparisons and 18 token checks of the round trip with 29 smaller tests | | 373 s wall on 2 cores | CI run 4 |
| Python tests, as above with 3 more comparisons and 2 byte checks of the edit round trips | | 572 s and 516 s wall on 2 cores | CI runs 5 and 6 |
| `make sta-compare` | | 1.7 s wall; 3.3 s with the scaled and renamed libraries | CI run 4, CI run 5 |
| CI, 2 cores | under 60 minutes, aim 40 | 16 min 33 s: set-up 29 s, tcltest 67 s, roundtrip 24 s, Python 373 s, sta 1.7 s, sample 230 s, library 0.6 s, signoff 269 s | CI run 4 |
| CI, 2 cores, with the edit round trips | under 60 minutes, aim 40 | 23 min 9 s: set-up 37 s, tcltest 81 s, roundtrip 29 s, edit 14 s, Python 572 s, sta 3.3 s, sample 338 s, library 0.7 s, signoff 314 s | CI run 5 |
| CI, 2 cores, with the edit round trips | under 60 minutes, aim 40 | 21 min 53 s: set-up 36 s, tcltest 102 s, roundtrip 31 s, edit 15 s, Python 516 s, sta 3.1 s, sample 297 s, library 0.7 s, signoff 311 s | CI run 6 |
| CI, 2 cores, with the CDL's stress values on the netlist | under 60 minutes, aim 40 | 16 min 15 s: set-up 26 s, tcltest 78 s, roundtrip 24 s, edit 11 s, Python 343 s, sta 2.1 s, sample 226 s, library 0.6 s, signoff 264 s, of which the faults take 256 s | CI run 7 |
| CI, 2 cores, with the progress lines and the early stops of make | under 60 minutes, aim 40 | 16 min 21 s: set-up 20 s, tcltest 86 s, roundtrip 23 s, edit 10 s, Python 338 s, sta 2.3 s, sample 254 s, library 0.5 s, signoff 239 s, of which the faults take 233 s | CI run 9 |
| CI, 2 cores, with refinement, the seeded search and the sweep | under 60 minutes, aim 40 | 16 min 43 s: set-up 24 s, tcltest 88 s, roundtrip 29 s, edit 12 s, Python 351 s, sta 2.2 s, sample 188 s, library 0.5 s, sweep 212 s, signoff 97 s, of which the faults take 92 s | CI run 10 |
| CI, 2 cores, on the final commit of the refinement landing | under 60 minutes, aim 40 | 14 min 53 s: set-up 29 s, tcltest 93 s, roundtrip 26 s, edit 11 s, Python 310 s, sta 2.3 s, sample 166 s, library 0.4 s, sweep 180 s, signoff 74 s, of which the faults take 70 s | CI run 11 |
| CI, 2 cores, with sdfxtp_1 and edfxtp_1 in the library and the sdfxtp_1 D setup tables in the sample | under 60 minutes, aim 40 | 14 min 44 s: set-up 30 s, tcltest 89 s, roundtrip 24 s, edit 9 s, Python 273 s, sta 1.9 s, sample 244 s, library 0.7 s, sweep 142 s, signoff 71 s, of which the faults take 59 s | CI run 13 |
| CI, 2 cores, with all five cells in the library and the second simulations of the new criteria | under 60 minutes, aim 40 | 16 min 56 s: set-up 32 s, tcltest 163 s, roundtrip 23 s, edit 10 s, Python 292 s, sta 1.5 s, sample 212 s, library 1.3 s, sweep 181 s, signoff 100 s, of which the faults take 83 s | CI run 15 |
| CI, 2 cores, with dfrtp_4 in the library | under 60 minutes, aim 40 | 17 min 6 s: set-up 35 s, tcltest 124 s, roundtrip 21 s, edit 9 s, Python 291 s, sta 1.8 s, sample 243 s, library 2.6 s, sweep 197 s, signoff 108 s, of which the faults take 89 s | CI run 17 |
| CI, 2 cores, with the dfrtp_4 clear arc and the mapping stage | under 60 minutes, aim 40 | 16 min 8 s: set-up 30 s, tcltest 155 s, roundtrip 17 s, edit 9 s, Python 253 s, sta 2.2 s, mapping 2.9 s, sample 261 s, library 1.5 s, sweep 151 s, signoff 85 s, of which the faults take 66 s | CI run 20 |
| CI, 2 cores, with the SRAM round trips and the Liberty core repairs | under 60 minutes, aim 40 | 16 min 38 s: set-up 30 s, tcltest 169 s, roundtrip 23 s, edit 12 s, Python 284 s, sta 2.0 s, mapping 2.9 s, sample 230 s, library 1.4 s, sweep 166 s, signoff 81 s, of which the faults take 66 s | CI run 21 |
| CI, 2 cores, with the dfrtp_4 clear arc at both clock levels | under 60 minutes, aim 40 | 21 min 49 s: set-up 29 s, tcltest 211 s, roundtrip 30 s, edit 11 s, Python 375 s, sta 2.1 s, mapping 3.6 s, sample 285 s, library 2.1 s, sweep 234 s, signoff 126 s, of which the faults take 100 s | CI run 24 |
| `make mapping`, synth/sequential.v mapped, checked and timed three times | | 2.9 s wall on 2 cores; 3 s on 2 other cores for `make mapping-report` from an empty build/mapping | CI run 20, `make mapping-report` of 2026-12-20 22:22 UTC |
| ngspice memory per job | under 1 GB | 81.0 MB peak for 100 transients | `make bench`, 2026-12-19 23:39 UTC and 2026-12-20 12:32 UTC |

## Runs

- The start deck loads the tt section of libs.tech/combined/sky130.lib.spice and the extracted dfxtp_1 with the `.spiceinit` of a characterisation job, and runs one operating point, under `/usr/bin/time ngspice -b deck.sp`.
- Sample run C is `make sample` of 2026-12-19, whose decks started at 23:16:46 UTC, with the transient step bounded at 20 ps and trtol=0.2. Job times are the mtime of deck.log less that of deck.sp in each job folder, and transient counts are the iteration lines of each log.
- CI run 1 is `taskset -c 0,1 bash .ci/run` with an empty HOME and CI=true on a clean clone of 2026-12-19 23:26 UTC. It took 15 min 24 s. Its tcltest stage stopped after 10.8 s on three tests that read build/ of a clean clone, which we then changed to extract their own netlist, so its total is short by that stage.
- CI run 2 is the same command on a clean clone of commit "README: all four tables of the netlist comparison, the rise transition gap, and the reports", started 2026-12-19 23:48 UTC, with a copy of the shared folder beside the clone so that signoff's lock check runs. Every stage passed and signoff ended in SIGNOFF PASS. The set-up figure is the total less the stages that tests/run timed.
- CI run 3 is the same command on a clean clone of commit "make bench-read: our reader against OpenSTA and liberty-parser; the 2 times OpenSTA goal is missed and listed", started 2026-12-20 07:59 UTC. Its Python stage failed in 84 s, because the round-trip module's comparison pool took a test that does not use it, and every other stage passed. It took 14 min 28 s.
- CI run 4 is the same command on a clean clone of commit "Round-trip comparisons: the pool takes only the tests that use it", started 2026-12-20 08:17 UTC. Every stage passed and signoff ended in SIGNOFF PASS. The set-up figure is the total less the stages that tests/run timed. The tcltest, sample and signoff stages took 37 to 81% longer in run 2, and sample and signoff took 330 s and 297 s in run 3, so these stage times vary from run to run on this machine by more than the code between the runs explains.
- CI run 5 is the same command on a clean clone of commit "Liberty edits: subset_library, merge_library, scale_units, rename_cell and rename_library, each with a round trip of the kit's tt file; make library merges through merge_library", started 2026-12-20 10:18 UTC. Every stage passed and signoff ended in SIGNOFF PASS. The total is the time from the clone to the last line of the log. Other work ran on the machine's other cores during its Python stage, and the 21 comparisons took 560 s against 18 in about 360 s in run 4, more than the three added comparisons of the 13 MB tt file explain.
- CI run 6 is the same command on a clean clone of commit "Edit round trips: one failure helper in the round-trip module, the case folder's README, CI run 5 in the budget", started 2026-12-20 10:47 UTC, with nothing else running on the machine. Every stage passed and signoff ended in SIGNOFF PASS. Its Python stage took 516 s, so the edit comparisons add about 2 to 3 minutes to it, not the 30 s that their CPU time alone suggests. We have not found why.
- CI run 7 is the same command on a clean clone of commit "Last-step rule: one state made by its caller, and the message says a failure is not at the stop time, before or after it", started 2026-12-20 12:38 UTC, with nothing else running on the machine. Every stage passed and signoff ended in SIGNOFF PASS, with the master_gate_length fault caught by rebuilt on 6 entries. The total is the time from the clone to the last line of the log. Its Python stage took 343 s against 516 s in run 6 with the same tests, which again shows how much these stage times vary on this machine.
- CI run 8 is the same command on a clean clone of commit "Extraction options through the package's one option reader, edit_options, instead of two loops of their own", started 2026-12-20 13:01 UTC. Every stage passed and signoff ended in SIGNOFF PASS, with both faults caught. It took about 16 minutes, with stage times within 15% of run 7's.
- Two earlier sample runs, at a fixed 2 ps and then 5 ps step with the default trtol, took 884 to 907 s and then 511 to 521 s per constraint job on 8 cores. The first stopped at (1.5 ns, 1.5 ns), where ngspice aborted a transient at 2 ps.

- CI run 9 is the same command on a clean clone of commit "README: set-up, main job and test command, with the same apt line as .ci/run; design, commands and caveats in doc/", started 2026-12-20 14:53 UTC. All nine stages passed and signoff ended in SIGNOFF PASS, with both faults caught.
- CI run 10 is the same command on a clean clone of commit "make lib with refinement: dfxtp_1's constraint tables refined to 8 by 8 miss the 1.0 ps bound at the cap and are left out of the delivered library and listed; ...", started 2026-12-20 16:04 UTC, while `make sweep-release` ran on the machine's other six cores. All ten stages passed and signoff ended in SIGNOFF PASS, with both faults caught. The sample stage measures the first grid with the seeded search (188 s against 226 s in run 7), the new sweep stage runs the 8 CI points in 212 s, and the faults take 92 s against 256 s, because the master-gate build now measures one table.
- CI run 11 is the same command on a clean clone of commit "Job code: one list of the measured delay tables, planner_points without its unused argument; the logs README says the old logs were edited", started 2026-12-20 16:30 UTC, with nothing else running on the machine. All ten stages passed, signoff ended in SIGNOFF PASS with both faults caught, and the 8 CI sweep points lay within 0.61 ps of their tables.
- CI run 12 is the same command on a clean clone of commit "Sweep: a centre counts as on a seen line within the planner's own tolerance, which covers the six digits the lines are written with", started 2026-12-20 16:49 UTC. All ten stages passed and signoff ended in SIGNOFF PASS. It took 14 min 15 s; its stage times were not kept.
- CI run 13 is the same command on a clean clone of commit "sdfxtp_1 and edfxtp_1 at tt: side levels and cases in the recipe, ...", started 2026-12-20 19:16 UTC, with nothing else running on the machine. All ten stages passed, signoff ended in SIGNOFF PASS with its three faults caught, and the kit median over the 588 delay and slew entries of the three cells was 2.16%. Its swap fault was caught on the order of the two tables, not on their values, and the patch was changed after it to keep the order, so that the catch rests on the measured difference of reports/sdfxtp_1-setup-swap.md.
- `make lib` of 2026-12-20 19:51 UTC ran dlxtp_1 and dlclkp_1 on 6 cores. Its setup_rising_GATE_rise job stopped after 114 s, because the log reader refused a trial whose pushout lay on the 1.10 limit within the six printed digits (265.87 ps against 1.10 times 241.7 ps). We changed the reader to keep the deck's verdict there (doc/design.md, section Side inputs and criteria), and ran that job and the six that make had not started with `bin/suture char_job CELL JOB tt -grid refined`, then `make lib` again, which found every result made and only assembled. The job times above come from these runs.
- CI run 14 is the same command on a clean clone of commit "Commands: the fault builds, SAMPLE entries of one arc, the swap study and the refinement reports of the three cells", started 2026-12-20 19:37 UTC, while characterisation jobs ran on the other six cores. All ten stages passed and signoff ended in SIGNOFF PASS, with the swap fault now caught by rebuilt on the values of both D setup tables. It took 19 min 16 s.

- CI run 15 is the same command on a clean clone of commit "Commands: a refinement report for each of the five cells", started 2026-12-20 20:26 UTC, with nothing else running on the machine. All ten stages passed and signoff ended in SIGNOFF PASS with its three faults caught, and the kit median over the 1204 delay and slew entries of the five cells was 1.78%. Its tcltest stage took 163 s against 89 s in run 13, because the new tests run ngspice for the second simulations of the held, latch and gated-clock criteria and for the dlxtp_1 and dlclkp_1 decks.
- CI run 16 is the same command on a clean clone of commit "Caveats: views made before the latch and clock-gate deck changes, ...", started 2026-12-20 20:43 UTC, while `make lib` of dfrtp_4 ran on the other six cores. All ten stages passed and signoff ended in SIGNOFF PASS. It took 18 min 54 s.
- CI run 17 is the same command on a clean clone of commit "dfrtp_4 at tt without its clear arc: ...", started 2026-12-20 21:11 UTC, with nothing else running on the machine. All ten stages passed and signoff ended in SIGNOFF PASS with its three faults caught, and the kit median over the 1400 delay and slew entries of the six cells was 2.01%.
- CI run 18 is the same command under `taskset -c 0,1` on a clean clone of commit "OpenSTA scripts: fail and checked in one file that both scripts source". Its start time was not kept. All ten stages passed and signoff ended in SIGNOFF PASS with its three faults caught. It took 16 min 41 s.
- CI run 19 is `bash .ci/run` on all 8 cores, with an empty HOME and CI=true, on a clean clone of commit "OpenSTA scripts: the check_setup gate in the shared file too", started 2026-12-20 21:50 UTC. All ten stages passed and signoff ended in SIGNOFF PASS with its three faults caught. It took 8 min 40 s.
- CI run 20 is the same command under `taskset -c 0,1` on a clean clone of commit "Mapping: synth/sequential.v onto our delivered library ...", started 2026-12-20 22:26 UTC, while helpers worked on the Liberty core on the other six cores. All eleven stages passed and signoff ended in SIGNOFF PASS with its three faults caught, and the kit median over the 1526 delay and slew entries of the six cells, the dfrtp_4 clear arc among them, was 2.27%, as in the signoff run of 2026-12-20 22:18 UTC. It took 16 min 8 s.
- CI run 21 is the same command on a clean clone of commit "Liberty outputs: a folder or read-only output refused before writing, ...", started 2026-12-20 23:32 UTC, with nothing else running on the machine. All eleven stages passed, the Python stage ran 100 tests with the 31 liberty-parser comparisons of the 18 kit files, the 10 SRAM macro files and the 3 edit round trips, and signoff ended in SIGNOFF PASS with its three faults caught. It took 16 min 38 s.
- CI run 24 is the same command under `taskset -c 0,1`, with an empty HOME and CI=true, on a clean clone of commit "dfrtp_4 clear arc: measured with CLK low and with CLK high at the reset edge, ...", started 2026-12-21 08:31 UTC, with nothing else running on the machine. All eleven stages passed and signoff ended in SIGNOFF PASS with its three faults caught. Its tcltest stage took 211 s against 169 s in run 21, because reset_flop-13 runs the clear deck at both clock levels. It took 21 min 49 s.

## Consequences

- A constraint transient costs about twice the top of the plan's range, because the half period at a 1.5 ns clock slew grows to 9.78 ns with the settling time, and the transient at that point runs for 80.8 ns rather than the 22.5 to 27 ns of the plan. Bounding the step loosely and tightening trtol brought it from 5 to 7 s down to 1.5 s.
- All of dfxtp_1 takes 7 minutes on 2 cores, and signoff's fault check builds it once more, so the sample costs about 15 minutes of CI. A second cell in the sample would cost about as much again.
- The Liberty round trip adds about 6.6 minutes to CI on 2 cores, of which liberty-parser's 18 comparisons take most. Our own reading and writing of the 18 files takes 24 s.
- The edit round trips add 14 s of our own work and three liberty-parser comparisons of the tt file, each about 20 s of one core (CI run 5).
- A sweep point took 24 to 55 s on an otherwise loaded machine, so the CI list of 8 points costs about 3.5 minutes on 2 cores, and the release list of one cell about 23 minutes on 6 cores.
- Refinement of one dfxtp_1 constraint table measures 176 points in about 14 minutes of one core, so `make lib` of six cells with about 44 constraint tables would take about 10 CPU hours, the top of the plan's range.
- sdfxtp_1 and edfxtp_1 alone took 10.4 CPU hours, because their 24 constraint tables hold up to 225 points, each job ran 16 to 24 minutes with six at a time on the machine, and the 8 tables of two cases run two decks a block. Six cells will therefore take more than the 10 hours of the plan's range.
