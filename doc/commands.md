# Commands

Every step of suture-lib is a make rule, and every rule calls the shell bin/suture or one of the tools. Make is run from the repository root. The shell also gives the Liberty edits on files, and it runs Tcl scripts that use the Liberty commands of the package.

## Make targets

| command | result |
|---|---|
| `make lib` | characterises and refines every table of the cells of `CELLS` at `CORNER`, writes the delivered, refined and sample views and the refinement records under liberty/tt/, and merges the library, after which liberty/tt/ is committed |
| `make test` | runs tests/run, the test command of the project |
| `make sample` | measures the first grid of every table of the entries of `SAMPLE` afresh, into build/char-first/, and writes their sample views into build/lib/tt/sample/ |
| `make library` | merges the committed liberty/tt/*.lib into build/lib/tt/suture_sky130_fd_sc_hd__tt_025C_1v80.lib |
| `make library-refined` | merges the committed refined views, liberty/tt/refined/*.lib, into build/lib/tt/refined/ for the sweep |
| `make sweep` | the CI list of the sweep, the centres of the first and the last cell of each constraint table of `SWEEP_CELLS`, checked against the refined view within 3 ps, with its note in build/sweep/tt/report.md |
| `make sweep-release` | the sweep at the centre of every final grid cell, with its note in build/sweep/tt/release.md; `make refinement-report` then gives its points per cell |
| `make refinement-report` | one note a cell, reports/refinement-CELL.md, from its committed record and the sweep results in build/sweep/ |
| `make fault-master-gate`, `make fault-setup-as-hold`, `make fault-setup-swap` | the builds of signoff's three faults, run by signoff in the fault's copy |
| `make signoff` | `make sample library`, then `signoff run signoff/suture.toml` |
| `make pending` | prints signoff/pending |
| `make` | `make sample library` |
| `make assemble` | writes the cell Liberty again from the results already in build/, with no simulation, copies it to liberty/tt/ and merges the library |
| `make netlist` | extracts every cell of `CELLS` into build/netlist/ |
| `make tcltest` | runs the tcltest suites alone (`tclsh tests/all.tcl`) |
| `make roundtrip` | reads and writes every kit Liberty file of sky130_fd_sc_hd into build/roundtrip/, and those of sky130_sram_macros into build/roundtrip/sram/ |
| `make edit-roundtrip` | subset and merge, rename and scale_units of the kit's tt file, each undone, into build/edit/ |
| `make synth` | maps the 8-bit counter of synth/counter.v onto the kit's tt cells with Yosys |
| `make sta-compare` | `make synth`, then the OpenSTA report with the kit's tt file, its round-trip copy, its scaled copy and its renamed copy, compared with `cmp` |
| `make mapping` | maps synth/sequential.v onto our delivered library and the kit's logic cells with Yosys, checks that every flop and latch lands on a cell of ours, and times the netlist with OpenSTA (section Mapping) |
| `make bench-read` | times our reader, OpenSTA's read_liberty and liberty-parser, and writes reports/liberty-read-benchmark.md |
| `make clean` | removes build/, the venv included |

The targets that write reports are listed under Reports below.

| variable | default | meaning |
|---|---|---|
| `CELLS` | sky130_fd_sc_hd__dfxtp_1, sdfxtp_1, edfxtp_1, dlxtp_1, dlclkp_1 and dfrtp_4 | the cells of `make lib` and `make netlist` |
| `SAMPLE` | sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfxtp_1/setup_rising_D | the CI sample of `make sample`, whole cells or CELL/ARC |
| `SWEEP_CELLS` | sky130_fd_sc_hd__dfxtp_1 | the cells of `make sweep` and `make sweep-release` |
| `CORNER` | tt | the corner, read from corners/CORNER.tcl |
| `JOBS` | the count that `nproc` reports | jobs run at a time |

signoff sets `OMP_NUM_THREADS` to 1 for the tools it starts, and `nproc` follows it. The default of `JOBS` is therefore taken with that variable removed, and each deck is a single-threaded ngspice anyway.

## Checks before the first rule

Make stops before its first rule, with one line, in three cases:

- `PDK_ROOT` is unset or does not name the folder that holds sky130A,
- the corner file corners/CORNER.tcl is missing,
- a tool that the goal needs is not on PATH.

The kit is checked for every goal except `clean` and `pending`. The tools are checked per goal:

| goal | tools |
|---|---|
| `lib`, `sample`, `sweep`, `sweep-release` | tclsh, ngspice, magic |
| `test`, `signoff` | tclsh, ngspice, magic, sta, yosys, signoff |
| `synth` | yosys |
| `sta-compare` | sta, yosys |
| `mapping`, `mapping-report` | yosys, sta |
| `bench-read` | sta |

Because of these checks, make never copies into liberty/ and never merges a library under an empty name.

## Progress of characterisation

`make lib` and `make sample` first count the characterisation jobs that are out of date with a dry run of make. The job lines below are the same for both, and the first and last lines name `lib-cells` for `make lib` and `sample-cells` for `make sample`.

| line | printed |
|---|---|
| `make sample-cells: 6 characterisation jobs, 8 at a time` | once, before the first job |
| `sky130_fd_sc_hd__dfxtp_1 hold_rising_D_rise: job 1 of 6 started` | as a job starts, with the cell, the job and its count |
| `sky130_fd_sc_hd__dfxtp_1 hold_rising_D_rise: point 6 of 9 done (1 2), 45 s` | by a constraint job, as each grid point finishes |
| `sky130_fd_sc_hd__dfxtp_1 clk_q: row 2 of 7 done, 11 s` | by a delay job, as each row of its grid finishes |
| `sky130_fd_sc_hd__dfxtp_1 hold_rising_D_rise: job 1 of 6 done in 80 s` | as a job ends, with its wall time, or `failed after S s` when it fails |
| `make sample-cells: 6 jobs done in 86 s` | once, at the end |

The lines above are from a `make sample` of 2026-12-20 on 8 cores, with nothing else running. A refined job names each deck after the first as it starts (`deck 4, 4 by 5 points, 159 s`), and counts its points within that deck. A sweep job prints a line when its coarse window is done. The longest jobs start first, across all cells: the constraint tables, then the delay tables, then the pin capacitance.

## Tests

tests/run runs eleven stages in order, each with a banner and its wall time:

| stage | command |
|---|---|
| tcltest | `tclsh tests/all.tcl` |
| roundtrip | `make roundtrip` |
| edit | `make edit-roundtrip` |
| python | pytest on tests/python, from build/venv |
| sta | `make sta-compare` |
| mapping | `make mapping` |
| sample | `make sample` |
| library | `make library` |
| sweep | `make sweep` |
| signoff | `signoff run signoff/suture.toml`, the whole run |
| pending | prints signoff/pending and applies the pending-stage rule |

- The run ends with a line `N passed, N failed` and exits non-zero on any failure.
- The signoff stage passes on a last line of `SIGNOFF PASS` or `SIGNOFF OPEN`.
- tests/all.tcl fails when a test fails, when a test file fails to load, and when a test file ends without reporting its test counts.
- pytest exits with 5 when it collects no test, and that fails the Python stage too.
- The pending-stage rule and the `listedMiss` constraint are described in "Caveats", section Open items.

## The shell

bin/suture runs a Tcl script (`bin/suture SCRIPT.tcl`), in which the Liberty commands below are available, or one command (`bin/suture COMMAND ARGS`). `bin/suture help` lists the commands with a one-line summary each, and `bin/suture help COMMAND` gives the usage of one. A wrong argument count prints the command's usage and exits with 2. Any other error is printed after `suture:` and exits with 1.

The file commands give the Liberty edits on files. Each reads its input, edits it with the core's commands and writes one file.

| command | result |
|---|---|
| `subset_library IN OUT CELL...` | OUT holds the whole header of IN and only the listed cells |
| `split_library IN FOLDER` | one file a cell in FOLDER, each through subset_library, with cells.list |
| `merge_library OUT IN...` | OUT holds the cells of every input |
| `scale_units IN OUT OPTIONS` | OUT holds IN in the units that the options of scale_units give |
| `rename IN OUT OPTIONS` | OUT holds IN renamed by `-cell OLD NEW`, `-prefix OLD NEW` and `-library NAME`, in any number and order |

Recipe and corner files that fail to load give the file and the line in the message (`cells/CELL.tcl:12: ...`).

## Liberty commands

The commands live in ::suture::liberty and are available in scripts run by `bin/suture SCRIPT.tcl`.

| command | result |
|---|---|
| `read_library FILE ?-name NAME?` | loads a library under its own name or NAME, and returns the name |
| `write_library NAME FILE` | writes it through a temporary file |
| `get_cells NAME ?PATTERN?`, `get_pins CELL ?PATTERN? ?-direction DIR?`, `get_pg_pins CELL` | objects, internal pins included, and for get_pins each bus and bundle followed by its pins (a pin name such as `D[7:0]` matches itself) |
| `get_timing_arcs PIN ?-type T? ?-related_pin P? ?-sense S? ?-when W?` | timing groups, where a group without `timing_type` is combinational |
| `get_groups OBJECT TYPE ?PATTERN?` | child groups of any type (`ff`, `latch`, `statetable`, `leakage_power`, `operating_conditions`, `lu_table_template`, tables) |
| `get_attribute OBJECT NAME`, `set_attribute OBJECT NAME VALUE` | a value without its quotes, and an edit that keeps the old value's quoting and refuses a function string that does not parse |
| `get_object_name`, `get_object_type`, `get_arguments`, `get_function` | names, group type, group arguments, parsed function |
| `get_statetable_rows STATETABLE` | the rows of its `table`, each a list of three fields and each field a list of values (`{{L L} - L}`) |

### Edits

| command | result |
|---|---|
| `subset_library NAME -cells LIST ?-name NEW?` | a new library with the whole header and only the listed cells, in library order |
| `merge_library ?-name NEW? NAME...` | a new library with the cells of every input, in which each cell may appear once |
| `scale_units NAME ?-time U? ?-capacitance U? ?-voltage U? ?-current U? ?-resistance U? ?-power U?` | the library with every unit-bearing value in the new units |
| `rename_cell NAME OLD NEW`, `rename_cell NAME -prefix OLD NEW` | one cell, or every cell whose name begins with OLD, renamed along with every reference to it |
| `rename_library NAME NEW` | the library group and its entry among the loaded libraries renamed |

- A new library is loaded under `-name`, or under the input's name with `_subset` or `_merged` added. An unknown cell, a name that is taken and a library that is not loaded are errors.
- merge_library keeps the first input's header and order. Every header attribute must be in every input with the same value, numbers compared as numbers, and an error names the attribute and both inputs. A header group that is in several inputs (a template, `operating_conditions`) must be the same in each. One that only some inputs carry is placed after the last group of its type.
- scale_units takes the units that Liberty allows for each unit attribute, and a `capacitive_load_unit` whose ratio to the old one is a power of ten. A unit that the library does not carry is an error. Every factor is a power of ten, so each number is moved by its decimal point exactly, and ns to ps and back gives the same numbers.
- Which attribute, table type and template variable carries which unit is one table at the top of liberty/units.tcl. Internal power is in capacitance times voltage squared, as OpenSTA reads it. A number that the table does not cover stops the command with the group path, so that nothing is left unscaled without notice.
- rename_cell renames the `cell` group, `scaled_cell` groups and `single_bit_degenerate`. `cell_footprint` names a footprint class and not a cell, so it stays.
- `make library` joins the committed cell files with merge_library. The merged header must then match the corner's header attribute by attribute and hold each group that the corner writes.

### Files and names

We read and write Liberty text as bytes (iso8859-1 both ways), so a comment or a name in UTF-8 comes back byte for byte. A path that ends in `.gz` is written through gzip, and read_library reads it back. Every file is written under a temporary name (`OUT.partial`) and renamed when it is complete.

- An output that is a folder, or an existing file without write permission, is refused before anything is written.
- A write that fails part way (a full disk, a file size limit) removes its partial file, and the error names the output path.
- A new cell or library name that is not a bare name (letters, digits, `_` and `.`, not starting with a digit) is written quoted, so that a name with a comma reads back as one name. A bare name keeps the quoting of the name it replaces. A quote, a backslash, white space or a control character in a name is refused.
- The shell commands take the names typed after them in the system encoding, which are the bytes that a UTF-8 file holds.
- subset_library, split_library, merge_library, scale_units, rename and roundtrip refuse an input that defines a cell twice, with one message for all of them (`FILE: cell INV defined twice, at lines 12 and 40`). The lines are found only after a name repeats, by reading the file again with the line reader, which takes a few seconds on the tt file.
- split_library refuses a cell name that is empty, is `.` or `..`, or holds `/` or `\`, before it writes any file.
- subset_library needs at least one cell. It has no options, so a word that starts with `-` is refused as an unknown option rather than taken as a cell. An unknown option of any command is a usage error and exits with 2, as a wrong argument count does.

## Round trips and the STA comparison

`make roundtrip` reads and writes each kit file into build/roundtrip/, one job a file. These copies are test artefacts and are never delivered. tests/python/test_roundtrip.py compares each copy with its original through liberty-parser, which must find the same groups in the same order, the same attribute names and equal values, numbers compared as numbers. liberty-parser keeps a group's attributes apart from its child groups. The same test therefore also reads both files as plain tokens, with neither reader, and must find every token in the same order. The 10 Liberty files of the kit's SRAM macros go through the same round trip and the same two comparisons, and OpenSTA must read each of their copies without an error and with as many warnings as the original.

`make edit-roundtrip` undoes each edit of the kit's tt file into build/edit/. The file is split into its 428 cells (as `make bench-read` of 2026-12-20 07:50 UTC counted them) and merged back, renamed to the made-up prefix `nokit__` and back, and scaled to ps, ff, mV, uA, ohm and pW and back. tests/python/test_roundtrip.py compares each result with the kit file through liberty-parser, and the merged and the renamed file must also be byte for byte our writer's round-trip copy.

`make sta-compare` maps the 8-bit counter of synth/counter.v onto the kit's tt cells with Yosys and runs sta/report.tcl (report_checks, max and min, six digits) with the original and with the copy. The two reports must be byte for byte the same. The same report is made with the library scaled to ps, ff, uA, ohm and pW, and with the renamed library on a netlist and constraints renamed the same way, whose report is renamed back.

- The renamed report must be byte for byte the original's.
- OpenSTA keeps table values as 32-bit floats, so a value read in ps can round one unit apart in the sixth decimal from the same value read in ns. The scaled report must therefore have the same words, with every number within one unit in its last printed place (`bin/suture compare_sta`).
- The script sets the command units to the kit's, so the scaled library is reported in ns. It ends with report_power, which takes internal power and leakage from the library's energy and power units.
- The scaled copy keeps the kit's voltage unit, for the reason given in "Caveats", section OpenSTA and voltage_map.

## Mapping

synth/sequential.v holds an 8-bit counter with count enable and asynchronous reset, a register without reset, a register with load enable and a transparent latch. synth/map_ours.tcl synthesises it with Yosys, maps its flops and latch with `dfflibmap -liberty` onto our delivered library and its logic with `abc -liberty` onto the kit's tt library, and writes build/mapping/sequential.v. Every Yosys warning is an error but the inference of the design's own latch.

- Before dfflibmap runs, each flop and latch kind of the synthesised design must match a kind that `dfflibmap -info` finds in our library, in its clock or gate edge and its asynchronous pins. An enable or a synchronous reset may be built from logic. Left alone, dfflibmap would place a negative-edge flop on dfxtp_1 with an inverter on its clock.
- After mapping, synth/check_mapping.tcl reads Yosys's `stat -json`. No internal cell may be left, every flop and latch must be a cell of our library, and their count must equal that of the synthesised design. Each failure names the cell kind.
- sta/mapped.tcl times the netlist with sta/mapped.sdc (5 ns clock), max and min, and fails on any warning or error, on a missing file and on an SDC that does not read, naming the file. Our cells have the kit's names, so our views are read beside a copy of the kit's tt library without them (sta/kit_remainder.tcl), and every register must link to our file.
- The netlist is timed with the delivered library, the refined view and the kit's tt library. `make mapping-report` copies the note of the run, with the cells used and the worst slacks, to reports/mapping-timing.md.

## Reports

| report | what it shows | made by |
|---|---|---|
| reports/netlist-comparison.md | CLK to Q of the plain netlist and of the extraction without and with stress against the kit's tt tables | `make compare` |
| reports/clock-to-q-table-i.md | Tccq, Tpcq and output slews per load, laid out as Table I of the method's paper | `make table-i` |
| reports/master-gate-fault.md | the setup shift under the planted master transmission-gate fault | `make fault-study` |
| reports/rebuilt-tolerance.md | a rebuild with reltol changed by 1% against signoff's rebuilt check | a copy of the project, as the report says |
| reports/benchmark.md | peak memory of a 100-transient deck and the time of one transient | `make bench` |
| reports/liberty-read-benchmark.md | time and peak memory of our reader, OpenSTA and liberty-parser on the tt file and a ccsnoise file | `make bench-read` |
| reports/refinement-CELL.md, one for each of the six cells | the refined grids, candidate lines with their residuals, and the sweep points with table value, sweep value and difference (dfxtp_1 only) | `make refinement-report` after `make sweep-release` |
| reports/mapping-timing.md | the cells that Yosys used for synth/sequential.v and the worst setup and hold slack with our two views and with the kit's library | `make mapping-report` |
| reports/sdfxtp_1-setup-swap.md | rise and fall setup of sdfxtp_1 D at (10 ps, 10 ps) and at signoff's setup point, by the search and by a second simulation at fixed offsets | `make swap-study` after `make sample` |

Each report names the run that made it.
