# suture-lib

suture-lib characterises the sequential cells of sky130_fd_sc_hd with ngspice and writes Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 package, `suture` in lib/suture, driven by make and by the shell bin/suture. The `signoff` command judges the library it writes against fresh ngspice runs and against the kit's own tables.

This release characterises sky130_fd_sc_hd__dfxtp_1 at the tt corner (25 C, 1.80 V):

- CLK to Q delay and output transition over a 7 by 7 grid of clock slew and load,
- D setup_rising and hold_rising over a 3 by 3 grid of clock and data slew, by 10% pushout of clock to Q,
- the pin capacitance of CLK and D.

It also reads and writes every Liberty file that the kit ships for sky130_fd_sc_hd, 16 NLDM corners and 2 `_ccsnoise` files, with nothing lost: liberty-parser finds each copy equal to its original, every token comes back in order, and OpenSTA prints the same timing report with the tt file and its copy (`bash .ci/run`, CI run 4 of doc/budget.md). Its edit commands (subset, merge, unit rescale and rename) each undo to the kit's tt file again under the same comparison (CI run 6).

## Design

```
kit layout $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/CELL.mag
  -> Magic, capacitance-only extraction
  -> sa, sb and sd of the cell in the kit's CDL  build/netlist/CELL.spice
cell recipe cells/CELL.tcl + corner corners/tt.tcl + kit Liberty header
  -> deck from decks/delay.sp, constraint.sp, capacitance.sp
                                                 build/char/tt/CELL/JOB/deck.sp
  -> ngspice -b, one process, one thread         build/char/tt/CELL/JOB/deck.log
  -> log reader and search replay                build/char/tt/CELL/JOB/result.tcl
  -> cell assembly                               build/lib/tt/cells/CELL.lib, committed as liberty/tt/CELL.lib
  -> merge_library of the committed cells        build/lib/tt/suture_sky130_fd_sc_hd__tt_025C_1v80.lib
  -> signoff run signoff/suture.toml
```

- Every arrow is a make rule. One deck is one job in its own run folder. A job that fails leaves no result file, so nothing downstream of it is written.
- From the kit's Liberty we read only the header: units, thresholds and `slew_derate_from_library`. Inputs are straight ramps sized from these values, so a 1.5 ns table slew is a 2.5 ns full-swing ramp with the hd header.
- A constraint deck runs its whole bisection inside the ngspice `.control` block, so the models load once per table. Every figure a verdict uses starts as a sentinel, and the deck checks that the output has settled before each measured edge.
- ngspice can fail the last step of a transient with "Timestep too small" at its stop time, after every point that the deck measures. On dfxtp_1 with the planted master-gate fault this happened in 31 transients of one `make sample`, and in none of the clean cell's `make lib` run beside it. The step before lands a hair short of the stop time, and where it does depends on the stop time itself (the failing transients moved, but did not go away, when we rounded the stop time to 10 ps). Each delay and constraint deck therefore prints the stop time before every transient, and the log reader accepts the failure only at that time, within the four digits that ngspice prints, and only when ngspice's "aborted" line follows. The deck still checks that the data reach the stop time less one step.
- The log reader fails on any line it does not know. It derives every verdict again from the printed figures and replays the search. The written constraint is where the pushout crosses 1.10 times the reference clock to Q, interpolated between the last passing and failing offsets.
- Cell assembly takes pins, functions and power pins from the recipe and the area from the kit LEF. The merged library carries the corner's header and an `operating_conditions` group, and its name carries the corner.

## Liberty core

One reader and one writer serve the whole package: the kit header of each corner, the kit tables of the comparison reports, the edit commands, the merge of our cell files and the round trip of the kit files all go through them.

- A library is a tree of nodes, each a Tcl list: `{group TYPE ARGUMENTS ITEMS}`, `{simple NAME VALUE}` and `{complex NAME VALUES LAYOUT}`. Items stay in file order, and every value keeps the text it was read with, quotes included, so an unedited value is written back exactly. `define`, `library_features` and `voltage_map` are complex attributes like any other. Comments are dropped.
- The reader cuts the strings out of the file at their quotes and lets Tcl's list parser read the rest, in which each group body becomes one braced element, and then walks the lists once. It reads the 13 MB tt file in 1.44 s, 2.67 times OpenSTA's time, so it misses the goal of 2 times, which signoff/pending lists (`make bench-read` of 2026-12-20 07:50 UTC, reports/liberty-read-benchmark.md). Anything this whole-file reader does not expect sends the file to a line reader, which takes comments holding quotes, attributes without a semicolon at the end of a line, a group's `{` on the next line and several statements on a line, and which names the file, the line and the token of any error. Reading with `-lines` gives every node its line, which the comparison reports use in their messages.
- Every `function`, `next_state`, `clocked_on`, `enable`, `data_in`, `clear`, `preset`, `when` and `state_function` is parsed as it is read, with Liberty's operators and precedence (inversion, then XOR, then AND, then OR). A string that does not parse stops the read with the file, line and cell. The parsed form (`parse_function`, `evaluate_function`) serves later side-state enumeration; an unedited string is never rewritten.
- A failed read loads nothing.

The commands, in ::suture::liberty and in scripts run by `bin/suture SCRIPT.tcl`:

| command | result |
|---|---|
| `read_library FILE ?-name NAME?` | loads a library under its own name or NAME, and returns the name |
| `write_library NAME FILE` | writes it through a temporary file |
| `get_cells NAME ?PATTERN?`, `get_pins CELL ?PATTERN? ?-direction DIR?`, `get_pg_pins CELL` | objects, internal pins included |
| `get_timing_arcs PIN ?-type T? ?-related_pin P? ?-sense S? ?-when W?` | timing groups; a group without `timing_type` is combinational |
| `get_groups OBJECT TYPE ?PATTERN?` | child groups of any type: `ff`, `latch`, `statetable`, `leakage_power`, `operating_conditions`, `lu_table_template`, tables |
| `get_attribute OBJECT NAME`, `set_attribute OBJECT NAME VALUE` | a value without its quotes; an edit keeps the old value's quoting, and a function string must parse |
| `get_object_name`, `get_object_type`, `get_arguments`, `get_function` | names, group type, group arguments, parsed function |

### Edits

| command | result |
|---|---|
| `subset_library NAME -cells LIST ?-name NEW?` | a new library with the whole header and only the listed cells, in library order |
| `merge_library ?-name NEW? NAME...` | a new library with the cells of every input, which may each appear once |
| `scale_units NAME ?-time U? ?-capacitance U? ?-voltage U? ?-current U? ?-resistance U? ?-power U?` | the library with every unit-bearing value in the new units |
| `rename_cell NAME OLD NEW`, `rename_cell NAME -prefix OLD NEW` | one cell, or every cell whose name begins with OLD, renamed along with every reference to it |
| `rename_library NAME NEW` | the library group and its entry among the loaded libraries renamed |

- A new library is loaded under `-name`, or under the input's name with `_subset` or `_merged` added. An unknown cell, a name that is taken and a library that is not loaded are errors.
- merge_library keeps the first input's header and order. Every header attribute must be in every input with the same value, numbers compared as numbers, and an error names the attribute and both inputs. A header group that is in several inputs (a template, `operating_conditions`) must be the same in each. One that only some inputs carry is placed after the last group of its type.
- scale_units takes the units Liberty allows for each unit attribute, and a `capacitive_load_unit` whose ratio to the old one is a power of ten. A unit the library does not carry is an error. Every factor is a power of ten, so each number is moved by its decimal point, exactly, and ns to ps and back gives the same numbers. Which attribute, table type and template variable carries which unit is one table at the top of liberty/units.tcl. Internal power is in capacitance times voltage squared, as OpenSTA reads it. A number that the table does not cover stops the command with the group path, so nothing is left unscaled in silence.
- rename_cell renames the `cell` group, `scaled_cell` groups and `single_bit_degenerate`. `cell_footprint` names a footprint class and not a cell, so it stays.
- `make library` joins the committed cell files with merge_library, and the merged header must then match the corner's header attribute by attribute and hold each group the corner writes.

`bin/suture` gives the same edits on files: `subset_library IN OUT CELL...`, `split_library IN FOLDER` (one file a cell, through subset_library, with cells.list), `merge_library OUT IN...`, `scale_units IN OUT OPTIONS` and `rename IN OUT` with `-cell OLD NEW`, `-prefix OLD NEW` and `-library NAME` in any number and order.

`make edit-roundtrip` undoes each edit on the kit's tt file into build/edit/. The file is split into its 428 cells and merged back, renamed to the made-up prefix `nokit__` and back, and scaled to ps, ff, mV, uA, ohm and pW and back. tests/python/test_roundtrip.py compares each result with the kit file through liberty-parser, and the merged and renamed files must also be byte for byte our writer's round-trip copy.

`make roundtrip` reads and writes each kit file into build/roundtrip/, one job a file. These copies are test artefacts and are never delivered. tests/python/test_roundtrip.py compares each copy with its original through liberty-parser: the same groups in the same order, the same attribute names, and equal values, numbers compared as numbers. liberty-parser keeps a group's attributes apart from its child groups, so the same test also reads both files as plain tokens, with neither reader, and finds every token in the same order. `make sta-compare` maps the 8-bit counter of synth/counter.v onto the kit's tt cells with Yosys and runs sta/report.tcl (report_checks, max and min, six digits) with the original and with the copy, and the two reports must be byte for byte the same. The same report is made with the library scaled to ps, ff, uA, ohm and pW, and with the renamed library on a netlist and constraints renamed the same way (its report renamed back). The renamed report must be byte for byte the original's. OpenSTA keeps table values as 32-bit floats, so a value read in ps can round one unit apart in the sixth decimal from the same value read in ns. The scaled report must therefore have the same words, with every number within one unit in its last printed place (`bin/suture compare_sta`). The script sets the command units to the kit's, so the scaled library is reported in ns, and it ends with report_power, which takes internal power and leakage from the library's energy and power units. The voltage unit is left out of this copy, because OpenSTA reads `voltage_map` as volts whatever `voltage_unit` says, and its switching power then comes out a million times too large. The voltage rescale is checked by the round trip and by tests/units.test only.

## Set-up

The tools in the table below must be on PATH, and `PDK_ROOT` must name the folder that holds sky130A. Then, from the repository root:

```
sudo apt-get install -y tcl make patch python3-venv
python3 -m venv build/venv && build/venv/bin/pip install liberty-parser==0.0.29 pytest==9.2.0
```

`bash .ci/run` does the same and then runs `make test`. CI runs it in a fresh clone with an empty HOME. `make clean` removes build/ with the venv in it, so the second command is needed again after it.

| tool | use | version here |
|---|---|---|
| ngspice 45 | every deck | ngspice-45 |
| Magic | extraction of the kit layout | 8.3.629 |
| OpenSTA (`sta`) | reads the library in tests and in signoff, times the counter of the round-trip check | 3.1.0 |
| Yosys | reads the library in tests and in signoff, maps the counter of the round-trip check | 0.69 |
| tclsh 8.6 with tcltest | the package and its tests | 8.6.16 |
| Python with liberty-parser | tests only, as an independent Liberty reader | liberty-parser 0.0.29 |
| `signoff` | judges the library | 1.6c |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending.

## Normal use

| command | result |
|---|---|
| `make lib` | characterises every cell of `CELLS` at `CORNER`, copies the cell files to liberty/tt/ and merges the library; commit liberty/tt/ after it |
| `make test` | runs tests/run, the test command of the project |
| `make sample` | characterises the CI sample afresh into build/lib/tt/cells/; the sample is the make variable `SAMPLE` |
| `make library` | merges the committed liberty/tt/*.lib into build/lib/tt/suture_sky130_fd_sc_hd__tt_025C_1v80.lib |
| `make signoff` | `make sample library`, then `signoff run signoff/suture.toml` |
| `make pending` | prints signoff/pending |
| `make roundtrip` | reads and writes every kit Liberty file of sky130_fd_sc_hd into build/roundtrip/ |
| `make edit-roundtrip` | subset and merge, rename and scale_units of the kit's tt file, each undone, into build/edit/ |
| `make sta-compare` | `make synth`, then the OpenSTA report with the kit's tt file, its round-trip copy, its scaled copy and its renamed copy, compared with `cmp` |
| `make bench-read` | times our reader, OpenSTA's read_liberty and liberty-parser, and writes reports/liberty-read-benchmark.md |

Make runs as many jobs as `nproc` reports; `JOBS=N` sets another count. `make assemble` writes the Liberty again from the results already in build/, with no simulation.

tests/run runs nine stages in order, each with a banner and its wall time: the tcltest suites (`tclsh tests/all.tcl`), `make roundtrip`, `make edit-roundtrip`, the Python tests under tests/python, `make sta-compare`, `make sample`, `make library`, the whole `signoff run signoff/suture.toml`, and the pending list. The signoff stage passes on `SIGNOFF PASS` or `SIGNOFF OPEN`. The run ends with a line `N passed, N failed` and exits non-zero on any failure. pytest's exit for an empty collection fails the Python stage.

## Open items

signoff/pending is the one list of rows, cells, arcs, corners and faults of the specification that are not built yet, and of figures not met. CI prints it. signoff reads only the rows whose name is that of its configuration, `suture`, and refuses those rows unless they name one of its checks. Our own rows are therefore keyed `suture-lib:AREA:ITEM`.

A test whose figure stands on the list as a miss carries the tcltest constraint `listedMiss`, so the tcltest stage counts it as skipped and its row says why; `tclsh tests/all.tcl -constraints listedMiss` runs it. No accuracy gate may stand on the list. The pending stage of tests/run fails on a row whose check is `arcs` or `reference`, on a `goals` row of a `kit_median` figure, and on a `sweep` or `timed_paths` row whose item is anything but `unbuilt`.

## Why extracted layouts

We characterise the kit's layout as Magic extracts it, with capacitance only and with the diffusion areas and perimeters (`ad`, `as`, `pd`, `ps`) of every device. The kit's plain SPICE netlist carries none of these, so its junction capacitance is missing and its delays come out short. tests/netlist.test checks both facts, and that the two views hold the same devices on the same nets.

Magic writes no stress parameters, and the BSIM4 stress terms of the hvt pfet and nfet models act only when `sa` and `sb` are given. The netlist step therefore reads the cell's subcircuit in the kit's CDL (spice/cdl.tcl), takes the one set of `sa`, `sb` and `sd` that all its devices carry (`sa=0.265 sb=0.265 sd=0.28` for all six of our cells), and adds it to every extracted device before the netlist checks read the file. A cell with no CDL subcircuit, or whose CDL devices carry more than one set, stops the extraction with its name, because a per-device match would be needed and is not built. The kit's CDL lies under sky130A's libs.ref for sky130_fd_sc_hd and beside sky130A for sky130_fd_sc_hdll, so each kit has a path of its own.

`make compare` runs the clk_q deck over the 7 by 7 grid at tt on three views, each from its own path and make rule, and writes "Netlist comparison for sky130_fd_sc_hd__dfxtp_1" (reports/netlist-comparison.md). The median errors against the kit's tt tables from its run of 2026-12-20 12:33 UTC:

| netlist | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| plain | -28.4% | -37.8% | +5.4% | -15.1% |
| extracted without stress | +1.9% | +3.8% | +14.6% | -1.3% |
| extracted with stress (delivered) | -1.0% | +3.4% | +1.1% | +1.5% |

The plain netlist misses the kit median by far more than signoff's bound, so it is not the delivered view. Without stress, rise_transition ran 10.8% to 15.7% slow at every point and cell_rise 12% slow at the largest load, because the pull-up on Q was weaker than in the kit's own characterisation. With the CDL's values every one of the 196 delay and slew entries lies within -2.2% to +5.2% of the kit. signoff's reference check was re-run on this netlist (`signoff run signoff/suture.toml` of 2026-12-20 12:29 UTC, which ended in SIGNOFF PASS). The per-table medians of its reference file (build/signoff/suture/models/reference.tt.csv, from its own_ps and kit_ps columns) are the same: cell_rise -1.0%, cell_fall +3.4%, rise_transition +1.1% and fall_transition +1.5%. Its figure, the median of the absolute errors over all 196, is 1.7%, against 5.4% from the netlist without stress. The constraint tables, which signoff reports but does not judge, lie 16.1% from the kit's at the median.

## Reports

| report | what it shows | made by |
|---|---|---|
| reports/netlist-comparison.md | CLK to Q of the plain netlist and of the extraction without and with stress against the kit's tt tables | `make compare` |
| reports/clock-to-q-table-i.md | Tccq, Tpcq and output slews per load, laid out as Table I of the method's paper | `make table-i` |
| reports/master-gate-fault.md | the setup shift under the planted master transmission-gate fault | `make fault-study` |
| reports/rebuilt-tolerance.md | a rebuild with reltol changed by 1% against signoff's rebuilt check | a copy of the project, as the report says |
| reports/benchmark.md | peak memory of a 100-transient deck and the time of one transient | `make bench` |
| reports/liberty-read-benchmark.md | time and peak memory of our reader, OpenSTA and liberty-parser on the tt file and a ccsnoise file | `make bench-read` |

## Layout

| folder | contents |
|---|---|
| lib/suture | the package: Liberty reader, writer, function strings, queries, edits, unit scaling, header and lookup (liberty/), extraction, CDL reader, decks and log reader (spice/), search replay and assembly (char/), comparison reports (report/) |
| bin/suture | the shell, `suture SCRIPT.tcl` or `suture COMMAND ARGS` |
| cells | one recipe per cell |
| corners | operating conditions and the kit Liberty each corner reads |
| decks | ngspice deck templates |
| synth | the counter and the Yosys script that maps it onto kit cells |
| sta | the OpenSTA script and SDC of the round-trip and edit comparisons |
| bench | benchmarks, not tests: deck memory and transient time, Liberty reading |
| liberty/tt | the committed cell Liberty, generated by `make lib` |
| signoff | suture.toml, the locked suture.limits.toml, pending |
| tests | tcltest suites, tests/run, cases/, fixtures/, faults/, python/ |
| reports | committed reports, each naming the run that made it |
| doc | design_review.rst, budget.md |
| .ci/run | the CI script |
