# suture-lib

suture-lib characterises the sequential cells of the sky130_fd_sc_hd kit with ngspice and writes Liberty that OpenSTA and Yosys read. This release characterises sky130_fd_sc_hd__dfxtp_1, the scan flop sky130_fd_sc_hd__sdfxtp_1, the enable flop sky130_fd_sc_hd__edfxtp_1, the flop with asynchronous clear sky130_fd_sc_hd__dfrtp_4, the latch sky130_fd_sc_hd__dlxtp_1 and the clock gate sky130_fd_sc_hd__dlclkp_1 at the tt corner (25 C, 1.80 V).

## Set-up

From the repository root:

```
$(command -v sudo) apt-get install -y --no-install-recommends --no-upgrade tcl make patch python3 python3-venv
python3 -m venv build/venv && build/venv/bin/pip install liberty-parser==0.0.29 pytest==9.2.0
```

- The first command works as root on a machine without sudo, and as a user who has sudo. It installs exactly the packages that .ci/run installs. `--no-upgrade` leaves packages that are already installed as they are. On a new machine `apt-get update` may be needed first.
- The second command builds the venv under build/. The venv, with liberty-parser and pytest, serves the tests only, and `make lib` uses none of it. `make clean` removes build/ with the venv in it, so the second command must be run again after it.
- ngspice, Magic, OpenSTA, Yosys and signoff are not Debian packages and must already be on PATH. `PDK_ROOT` must name the folder that holds sky130A.
- `make lib` needs tclsh 8.6, make, ngspice, Magic and the kit. `make test` also needs OpenSTA, Yosys and signoff.
- `bash .ci/run` checks the kit and the tools, runs `apt-get update` and both commands, prints the tool versions and then runs `make test`. CI runs it in a fresh clone with an empty HOME.

| tool | use | version here |
|---|---|---|
| ngspice 45 | every deck | ngspice-45 |
| Magic | extraction of the kit layout | 8.3.629 |
| OpenSTA (`sta`) | reads the library in tests and in signoff, times the counter of the round-trip check and the mapped design, and reads the SRAM round-trip copies | 3.1.0 |
| Yosys | reads the library in tests and in signoff, maps the counter of the round-trip check and maps synth/sequential.v onto our cells | 0.69 |
| tclsh 8.6 with tcltest | the package and its tests | 8.6.16 |
| Python with liberty-parser | tests only, as an independent Liberty reader | liberty-parser 0.0.29 |
| `signoff` | judges the library | 1.6c |

## Characterisation

```
make lib
```

`make lib` characterises every cell of the make variable `CELLS` at `CORNER` (the six cells at tt). Make first checks the kit, the corner file and the tools, and stops with one line if any of them is missing. Magic extracts each cell's layout, and ngspice then runs one deck per characterisation job, as many at a time as `nproc` reports (`JOBS=N` sets another count). Make prints `make lib-cells: N characterisation jobs, J at a time` before the first job, a start line and an end line for every job with its wall time, and `make lib-cells: N jobs done in S s` at the end. Every table is measured on its first grid and then refined where the interpolated table is more than 1.0 ps (constraints) or 2.5% (delays) from its midpoints. The delivered cell files, the refined and sample views and the refinement records are then written under liberty/tt/, and the cell files are merged into build/lib/tt/suture_sky130_fd_sc_hd__tt_025C_1v80.lib. This output is committed, so liberty/tt/ must be committed after every run.

## Tests

```
make test
```

`make test` runs tests/run, whose eleven stages go from the tcltest suites to the constraint sweep, a whole signoff run and the pending list, and which ends with a line `N passed, N failed`. The `signoff` command is a tool the project needs, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending.

## Accuracy

signoff's reference check compares our delay and transition tables with the kit's tt tables at every grid point, and its median error over all of them must be at most 10%. The table below gives the median of |ours / kit - 1| per arc and table, from models/reference.tt.csv of `signoff run signoff/suture.toml --only logic,liberty,arcs,reference` of 2026-12-21 08:27 UTC on the committed library, 49 entries each (56 for CLK to GCLK and 72 for RESET_B to Q, whose tables gained lines). Over all 1544 entries the median is 2.36%.

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition | cell |
|---|---|---|---|---|---|---|
| dfxtp_1 | CLK to Q | 1.04% | 3.37% | 1.15% | 1.47% | 1.67% |
| sdfxtp_1 | CLK to Q | 1.45% | 2.96% | 0.44% | 0.80% | 1.18% |
| edfxtp_1 | CLK to Q | 4.28% | 2.10% | 2.95% | 4.00% | 3.78% |
| dfrtp_4 | CLK to Q | 1.45% | 3.09% | 5.78% | 3.88% | 3.80% |
| dfrtp_4 | RESET_B to Q (clear, the slower of CLK low and high) | | 4.09% | | 3.43% | |
| dlxtp_1 | GATE to Q | 0.60% | 4.24% | 0.69% | 1.38% | 1.25% |
| dlxtp_1 | D to Q | 0.69% | 2.62% | 0.73% | 1.51% | |
| dlclkp_1 | CLK to GCLK | 2.51% | 4.43% | 4.10% | 0.45% | 2.49% |

Every setup and hold table of the six cells misses the refinement bound at its cap and is left out of the delivered library (doc/caveats.md), so the kit comparison covers the delay arcs only.

Yosys maps synth/sequential.v, a counter with asynchronous reset, two registers and a latch, onto dfrtp_4, dfxtp_1, edfxtp_1 and dlxtp_1 of our delivered library, and OpenSTA times it (doc/commands.md, section Mapping). With the refined view its worst setup and hold slacks are 1.992 ns and 0.239 ns, against 1.993 ns and 0.233 ns with the kit's tt library (reports/mapping-timing.md, `make mapping-report` of 2026-12-20 22:22 UTC).

## Liberty core

One reader and one writer serve every command (doc/design.md, section Liberty core). Besides the groups and attributes of the sky130_fd_sc_hd files, they take strings continued over lines, bus and bundle pins with their bus types, and arithmetic expressions as attribute values, which the kit's SRAM macro libraries use. Text is read and written as bytes.

- `make roundtrip` reads and writes the 18 sky130_fd_sc_hd files and the 10 files of sky130_sram_macros. liberty-parser and a plain token check find each copy equal to its original, and OpenSTA reads each SRAM copy with as many warnings as its original (CI run 21 in doc/budget.md).
- Our reader takes 1.35 s on the 13 MB tt file, 2.37 times OpenSTA's time, and misses the goal of 2 times (`make bench-read` of 2026-12-20 23:22 UTC, reports/liberty-read-benchmark.md). A licence comment in front of the file costs it 0.12 s.
- The Liberty commands refuse an output that is a folder or a read-only file, a library that defines a cell twice, and a cell name that split_library cannot use as a file name (doc/commands.md, section Files and names).

## Documents

| document | contents |
|---|---|
| doc/design.md, "Design" | data flow, Liberty core, why we characterise extracted layouts, repository layout |
| doc/commands.md, "Commands" | make targets, checks and progress lines, tests/run, the shell and the Liberty commands, and the list of reports in its section "Reports" |
| doc/caveats.md, "Caveats" | open items on signoff/pending, misses and limits |
| doc/budget.md, "Budget" | time and memory of every stage, and the CI runs that the figures name |
| doc/design_review.rst, "Design review findings" | the findings of the design reviews, their fixes and their tests |
| reports/ | committed reports, each naming the run that made it |
