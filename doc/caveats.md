# Caveats

## Open items

signoff/pending is the one list of the rows, cells, arcs, corners and faults of the specification that are not built yet, and of the figures that are not met. CI prints it. signoff reads only the rows whose name is that of its configuration, `suture`, and refuses those rows unless they name one of its checks. Our own rows are therefore keyed `suture-lib:AREA:ITEM`.

A test whose figure stands on the list as a miss carries the tcltest constraint `listedMiss`. The tcltest stage counts such a test as skipped, and its row on the list says why. `tclsh tests/all.tcl -constraints listedMiss` runs it. At present the one such test is tests/stress.test stress-3, listed as `suture-lib:stress:nfet_current`.

No accuracy gate may stand on the list. The pending stage of tests/run fails on any of these rows:

- a row whose check is `arcs` or `reference`,
- a `goals` row of a `kit_median` figure,
- a `sweep` or `timed_paths` row whose item is anything but `unbuilt`.

The stage first tries the rule on fixed rows of its own, so that a broken rule fails the stage and never passes it.

## Constraint tables left out

Each first interval of a table may be split at most twice, so an axis holds at most 9 points, and a line joins only where the table is more than 1.0 ps off. On dfxtp_1 at tt these two rules cannot both be met. `make lib` of 2026-12-20 15:45 UTC refined all four constraint tables to 8 by 8 points, and the check lines at 344 ps, between the second split at 188 ps and the first-grid point at 500 ps, still lie 4.0 to 5.1 ps from the tables. The delivered library therefore holds no setup or hold table for dfxtp_1, and signoff/pending lists each of the four with its error. The tables stay in the refined view (liberty/tt/refined/), where the sweep checks them, and at their first grid in the sample view.

sdfxtp_1 and edfxtp_1 fare the same. In `make lib` of 2026-12-20 17:20 UTC all 20 of their constraint tables miss at the cap, by 3.5 to 9.9 ps, almost all at the check line of 344 ps on one axis. The largest misses, 7.1 to 9.9 ps, are in SCE and DE tables, whose points are the worse of two cases. In the first grids of the SCE tables the worse case changes from one side of the table to the other (case_values in the result files), so the written table has a kink between grid points. Their delivered cells hold CLK to Q and the pin capacitances only. The sweep does not cover these two cells yet (signoff/pending, `suture-lib:sweep_cells:...`).

dlxtp_1 and dlclkp_1 follow. In `make lib` of 2026-12-20 19:51 UTC their 8 constraint tables miss at the cap by 3.1 to 10.1 ps, and the delivered cells hold their delay arcs and pin capacitances only. OpenSTA therefore sees no clock-gating check in the delivered dlclkp_1. tests/clock_gate.test shows the check on the refined view, which keeps the GATE tables.

At (10 ps, 10 ps) our dlclkp_1 GATE setup rise is 26.5 ps and hold rise -1.2 ps, against the kit's 100.9 ps and -54.2 ps, while setup fall (155.7 ps against 126.5 ps) and hold fall (-130.1 ps against -121.3 ps) lie closer (first-grid runs of 2026-12-20 19:50 UTC). Our values follow the gated-clock and held criteria of this project, a 10% pushout of the GCLK pulse and a 10% glitch, and we do not know the kit's criterion. The latch tables of dlxtp_1 lie within 6.5 ps of the kit's at (10 ps, 10 ps), and within 25 ps along the first row of each table (clock slew 10 ps, first-grid runs of 19:50 UTC).

The four D tables of dfrtp_4, with RESET_B high, miss at the cap by 4.3 to 4.9 ps, so the delivered cell holds CLK to Q, the RESET_B to Q clear arc and the pin capacitances. Recovery and removal of RESET_B are not built in this release. The committed dfrtp_4 views and record come from one run of all seven jobs of the cell, `make build/lib/tt/cells/sky130_fd_sc_hd__dfrtp_4.lib build/lib/tt/lib-refined/sky130_fd_sc_hd__dfrtp_4.lib build/lib/tt/refinement/sky130_fd_sc_hd__dfrtp_4.tcl` from 2026-12-21 08:01 UTC on 7 cores. That run ran the rules that `make lib` runs for the cell, without the sample views of the other cells. Every table but the two of the clear arc came out equal to those of `make lib` of 2026-12-20 20:44 UTC, number for number, and so did their refinement records.

## Views made before later deck changes

The committed views of dfxtp_1 (`make lib` of 2026-12-20 15:45 UTC) and of sdfxtp_1 and edfxtp_1 (17:20 UTC) were made before the constraint deck gained its latch and clock-gate paths and before a seeded bracket fell back to the full bracket whenever it would leave it, rather than only when its seed did. For a flop the two fallback rules differ only for a seed within 32 ps of the half period. Of the 5986 points in the deck logs of those runs, none had such a seed, so the same runs would have taken the same trials. The sample views are measured again by CI and compared by signoff's rebuilt check.

The committed views of the five cells other than dfrtp_4 were also made before the delay job learned to run one deck per case, for the clear arc. A delay arc of one case takes the same path as before, and dfrtp_4's CLK to Q tables came out of the new code equal to the old ones, number for number.

## Kit Liberty files

The specification counts 19 Liberty files shipped for sky130_fd_sc_hd (17 NLDM, 2 ccsnoise). The installed kit ships 18 (16 NLDM, 2 ccsnoise). All 18 go through the round trip, and a 19th is not here to read. signoff/pending lists this as `suture-lib:round_trip:nineteenth_file`.

## Reader speed

Our reader misses the goal of reading a file in at most 2 times OpenSTA's read_liberty time. `make bench-read` of 2026-12-20 23:22 UTC ("Liberty reading benchmark", reports/liberty-read-benchmark.md) measured these whole-process figures:

| file | ours | OpenSTA | ratio to OpenSTA | ratio to liberty-parser |
|---|---|---|---|---|
| tt, 13 MB | 1.35 s | 0.57 s | 2.37 | 0.18 |
| tt with a licence comment in front | 1.47 s | 0.61 s | 2.41 | 0.19 |
| ss ccsnoise | 5.38 s | 1.80 s | 2.99 | 0.15 |

The goal of a fifth of liberty-parser's time is met on every file as a whole process. Less the start of each tool, the licence copy comes to 0.20 of liberty-parser's time and misses it at the rounding. The bound of 4 s on the tt file is met. signoff/pending lists the misses as `suture-lib:reader:speed_goal`.

Single reads of the tt file by our reader have ranged from 0.98 to 1.56 s on this machine, so the benchmark takes the median of 15 runs for the tt file and its licence copy.

## OpenSTA and voltage_map

OpenSTA reads `voltage_map` as volts whatever `voltage_unit` says. With the library scaled to mV, its switching power comes out a million times too large. The scaled copy of `make sta-compare` therefore keeps the kit's voltage unit, and the voltage rescale is checked only by the edit round trip and by tests/units.test.

## Other limits

- ngspice can fail the last step of a transient at its stop time. The log reader accepts this failure only at the printed stop time and only with ngspice's "aborted" line after it ("Design", section Data flow).
- A cell whose CDL devices carry more than one set of `sa`, `sb` and `sd` stops the extraction, because a per-device match is not built ("Design", section Why extracted layouts).
- The plain SPICE netlist of the kit is kept only as a comparison view and is never delivered.
- signoff reports the constraint tables against the kit's but does not judge them. Their median error is given in "Design", section Why extracted layouts.
- OpenSTA keeps table values as 32-bit floats, so the scaled report of `make sta-compare` is compared number by number within one unit in the last printed place, not byte for byte ("Commands", section Round trips and the STA comparison).
- The round-trip and edit copies under build/ are test artefacts and are never delivered.
