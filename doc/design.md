# Design

suture-lib is a Tcl 8.6 package, `suture` in lib/suture, driven by make and by the shell bin/suture. It characterises the sequential cells of sky130_fd_sc_hd with ngspice and writes Liberty that OpenSTA and Yosys read. The `signoff` command then judges that Liberty against fresh ngspice runs and against the kit's own tables.

This release characterises four flip-flops, a latch and a clock gate at the tt corner (25 C, 1.80 V):

| cell | delay arcs | constraint arcs | side inputs |
|---|---|---|---|
| dfxtp_1 | CLK to Q | D setup_rising and hold_rising | none |
| sdfxtp_1 | CLK to Q, SCE low | D (SCE low), SCD (SCE high), SCE (worse of D 1 SCD 0 and D 0 SCD 1) | as listed |
| edfxtp_1 | CLK to Q, DE high | D (DE high), DE (worse of D 1 and D 0, with Q the other level) | as listed |
| dfrtp_4 | CLK to Q, RESET_B high; RESET_B to Q (clear, falling tables only, the slower of CLK low and CLK high) | D setup_rising and hold_rising | RESET_B high; D high and CLK low or high for the clear |
| dlxtp_1 | GATE to Q (rising_edge); D to Q (combinational, GATE high) | D setup_falling and hold_falling | none |
| dlclkp_1 | CLK to GCLK (combinational, GATE high) | GATE setup_rising and hold_rising, the clock-gating checks | none |

- Delay and output transition are measured over a 7 by 7 grid of input slew and load, and refined at 2.5%.
- Setup and hold are searched on a 3 by 3 grid of clock and data slew and refined from there, each table by its criterion (section Side inputs and criteria).
- The pin capacitance of every input is measured.

Every constraint table of the six cells misses the refinement bound at its cap (section Refinement below), so the delivered library leaves them out, and signoff/pending lists each with its measured error. They stay in the refined view, and the sample view holds the first grid of dfxtp_1 and of the two D setup tables of sdfxtp_1.

The package also reads and writes every Liberty file that the kit ships for sky130_fd_sc_hd, 16 NLDM corners and 2 `_ccsnoise` files, with nothing lost. liberty-parser finds each copy equal to its original, every token comes back in order, and OpenSTA prints the same timing report with the tt file and with its copy (`bash .ci/run`, CI run 4 in "Budget", section Runs). The edit commands (subset, merge, unit rescale and rename) each undo to the kit's tt file again under the same comparison (CI run 6).

## Data flow

```
kit layout $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/CELL.mag
  -> Magic, capacitance-only extraction
  -> sa, sb and sd of the cell in the kit's CDL  build/netlist/CELL.spice
cell recipe cells/CELL.tcl + corner corners/tt.tcl + kit Liberty header
  -> decks from decks/delay.sp, clear.sp, constraint.sp, capacitance.sp
                                                 build/char/tt/CELL/JOB/deckN/deck.sp
  -> ngspice -b, one process, one thread         build/char/tt/CELL/JOB/deckN/deck.log
  -> log reader, search replay, refinement       build/char/tt/CELL/JOB/result.tcl
  -> cell assembly, three views                  liberty/tt/CELL.lib, liberty/tt/refined/CELL.lib,
                                                 liberty/tt/sample/CELL.lib, liberty/tt/refinement/CELL.tcl
  -> merge_library of the committed cells        build/lib/tt/suture_sky130_fd_sc_hd__tt_025C_1v80.lib
  -> signoff run signoff/suture.toml, make sweep
```

- Every arrow is a make rule. One job measures one table, in a run folder of its own, with one folder per deck. A job that fails leaves no result file, so nothing downstream of it is written.
- From the kit's Liberty we read only the header: units, thresholds and `slew_derate_from_library`. Inputs are straight ramps sized from these values, so with the hd header a 1.5 ns table slew is a 2.5 ns full-swing ramp (tests/header.test ramp-1).
- A constraint deck runs its whole bisection inside the ngspice `.control` block, so the models are loaded once per table. Every figure that a verdict uses starts as a sentinel, and the deck checks that the output has settled before each measured edge.
- ngspice can fail the last step of a transient with "Timestep too small" at its stop time, after every point that the deck measures. On dfxtp_1 with the planted master-gate fault this happened in 31 transients of one `make sample`, and in none of the clean cell's `make lib` run beside it. The step before lands a hair short of the stop time, and where it lands depends on the stop time itself. When we rounded the stop time to 10 ps, the failing transients moved but did not go away. Each delay and constraint deck therefore prints the stop time before every transient. The log reader accepts the failure only at that time, within the four digits that ngspice prints, and only when ngspice's "aborted" line follows. The deck still checks that the data reach the stop time less one step.
- The log reader fails on any line it does not know. It derives every verdict again from the printed figures and replays the search. The written constraint is the point where the pushout crosses 1.10 times the reference clock to Q, interpolated between the last passing and the first failing offset.
- Cell assembly takes pins, functions and power pins from the recipe and the area from the kit LEF. The merged library carries the corner's header and an `operating_conditions` group, and its name carries the corner.

## Side inputs and criteria

An arc of a cell recipe names the level of every input that is not one of its own pins, for example `-side {SCE 0 SCD 0}` on the D arcs of sdfxtp_1. An arc whose table is the worst of several cases lists them with `-cases {{D 1 SCD 0} {D 0 SCD 1}}`, and each case adds its levels to those of `-side`. The recipe reader refuses a side input that is not a port or not an input pin, a level other than 0 or 1, and an input without a level.

The clear arc of dfrtp_4 has a deck of its own (decks/clear.sp). A CLK pulse with D high loads Q high and CLK returns low. RESET_B falls a half period after the loading edge and stays low, so the deck measures cell_fall and fall_transition only. The deck checks that Q is within 0.1% of the supply before RESET_B falls and within 0.1% of ground at its end.

The arc has no `when`, so STA applies it whatever CLK does when RESET_B falls, and its tables must hold the slower clock level. The recipe gives it two cases, `-side {D 1} -cases {{CLK 0} {CLK 1}}`. Each block of points runs one deck per case, and every table takes the larger of the two values at each point, table by table. The contamination figure takes the earlier. Refinement judges the tables so taken. In the CLK high case the clock rises again a quarter period before the clear. Q is then high through a low phase of the clock first, which charges the node between the slave's two feedback NMOS devices (a_1217_47#) to 0.77 V at the clear, against -0.19 V with a clock held high from the loading edge. At (0.75 ns, 0.5 fF) that gave a fall_transition 1.1 ps longer (probe of 2026-12-21).

Neither level is the slower everywhere. At 0.5 fF, CLK high gives the longer cell_fall up to 1.3 ns of RESET_B slew and the longer fall_transition up to 0.9 ns, while from 25 fF CLK low is the slower in both tables beyond 0.8 ns. These figures come from a probe of 2026-12-21 at 72 points, RESET_B slews of 0.4 to 1.3 ns and loads of 0.5 to 300 fF, where the delivered tables lie within 2.4% of the slower level. In a second probe, of 20 points from 0.65 to 1.5 ns, D low at the reset edge moved no figure by more than 0.2 ps against D high, so both cases keep D high.

The recipe reader refuses a clear arc whose cases do not hold CLK both low and high, side levels that load Q low in any case, a sense other than positive_unate, or a flop whose clear the related pin does not assert alone.

A constraint deck runs four active edges. Edge 1 sets the state whatever the cell held before, the output toggles at edge 2 (the reference) and back at edge 3, and edge 4 is the test edge. The level of every input at edges 1 to 3 follows from the cell's `next_state` (lib/suture/spice/stimulus.tcl). Of the patterns that give this sequence, and at edge 4 the expected result with the right level of the constrained pin and the other result with the wrong one, we take the one with the fewest changes of side inputs. Each change lies a quarter period after an active edge, and the test edge must stay clear of the last one.

- On dfxtp_1 and on the D and SCD arcs this is the data pattern of the first release, and every side input is a DC source.
- On the SCE arcs of sdfxtp_1, D and SCD stay constant. The output moves against SCE in the case D 1 SCD 0.
- On the DE arcs of edfxtp_1, D must change between edges, because only D can move the output while DE holds it. D goes 0, 1, 0, 1 at edges 1 to 4 in the case D 1, and DE stays high at edges 1 to 3.

Each constraint table names its criterion, once for both data edges or per edge.

| criterion | used by | passes when | written value |
|---|---|---|---|
| pushout | tables whose output toggles at the test edge | the output reaches its new value with a clock to Q at most 1.10 times the reference of edge 2 and holds it to the next active edge | the crossing of 1.10, interpolated between the last passing and failing offsets |
| held | edfxtp_1 DE setup fall and hold rise, dlclkp_1 GATE setup fall and hold rise, where the right result is an output that stays | the output stays within 10% of the swing of its rail from edge 4 to the next active edge | the crossing of 10%, interpolated the same way |
| latch | dlxtp_1 D setup_falling and hold_falling | setup: Q reaches its new value with a D to Q delay at most 1.10 times the transparent D to Q delay of edge 2, before the latch opens again, and keeps it until then; hold: Q keeps the captured value within 10% of the swing from the closing edge to the opening edge | the crossing of 1.10 or of 10% |
| gated clock | dlclkp_1 GATE setup rise and hold fall | GCLK rises with a CLK to GCLK delay at most 1.10 times the reference pulse of edge 2 and stays high up to the falling CLK edge that ends the pulse | the crossing of 1.10 |

A latch's active edges are the falling edges of GATE, which close it. Its data moves a quarter period before each closing edge, while it is transparent, so the reference of edge 2 is the D to Q delay of a transparent latch. The quarter period must hold a data ramp and the settling of Q before the closing ramp starts, so a latch deck sizes its half period to at least ramp_r + 2 ramp_c + 2.5 times the settling time. The full bracket of a latch spans a quarter period on each side, because a data edge half a period away falls on the opening edge. The clock gate holds GATE high at edges 1 to 3, so edge 2 gives the reference pulse, and GCLK returns low with every falling CLK edge.

The deck prints its figures to six digits. Where a figure lies on its limit within that rounding, the log reader keeps the deck's verdict, because the printed figures cannot decide it.

The held figure starts as a sentinel of -1, so a failed measure is a failed trial. The deck prints the criterion once and the held figure on each trial, and the log reader derives every verdict again from them.

An arc with cases runs one deck a case over the same points. Each point of the written table is the larger value of the cases, the worse setup or hold, and the result file keeps every case's value and search. Refinement judges the written value only, and seeds each case from its own interpolated table. A case whose deck fails fails its job, so the arc is written whole or not at all.

## Seeded search

A point of a constraint table starts from a bracket of 32 ps on each side of a seed. A candidate point of the refinement is seeded from the table interpolated without it. A point of the first grid takes the midpoint of its row neighbour's final bracket, shifted by the row's slope where two neighbours are known, and the first point of a row takes its column neighbours the same way. Point (0, 0) of a first grid has no seed and starts from the full bracket of its half period.

- Both ends of the seeded bracket are simulated like any other trial. A bracket that does not straddle doubles its width toward the failing side, keeping its other end, at most twice. After that, or when a doubled end would leave the full bracket, the point falls back to the full bracket, whose ends may widen four times as before.
- A point therefore costs at most 2 + 2 + 17 = 21 transients at the largest half period, under the cap of 24.
- The deck prints the seed, the doublings and the fallback of each point. The replay derives the seed again from the neighbours' replayed brackets, or compares it with the seed that was given, and follows the same rule, so a trial that the rule would not choose fails the job.
- The seed is printed to six digits, so the offsets that follow from it carry its rounding. The replay compares offsets on the scale of the seed for that reason (tests/search.test search-28 and search-29).
- In `make lib` of 2026-12-20 15:45 UTC, the neighbour seeds of dfxtp_1's first grids missed by up to 149 ps (seed 437.9 ps, value 289.3 ps), so seven or eight points of each 3 by 3 deck doubled twice, and a first grid cost 106 to 108 transients, 11.8 to 12.0 a point. Over all 176 points of a refined table, whose candidate points are seeded from the interpolated table, a point cost 8.2 transients. These counts leave out the settling run of each row.

## Refinement

`make lib` measures every table on its first grid and then refines it (lib/suture/char/refine.tcl). The first grid is 3 by 3 for constraints (10 ps, 500 ps and 1.5 ns on both slew axes) and 7 by 7 for delays.

- Candidate lines (a row or a column) are measured at the midpoints of the intervals of one axis, at every index of the other. The midpoint is geometric where an interval spans more than a factor of 4, and arithmetic otherwise.
- A line joins the table when any of its points lies more than 1.0 ps (constraints) or 2.5% of the measured value (delays) from the table interpolated without it. Otherwise it is dropped, and its points count as seen.
- The axes alternate, index_1 first, until a round of each adds no line. A dropped line is measured again at every index that the other axis gained since it was judged.
- Each first interval is split at most twice, so an axis holds at most 9 points. Where a second split joins, the midpoints of the two intervals beside it are measured as check lines, which never join. A check point more than the bound off is a miss at the cap, and the table misses by its largest check residual.
- The refined indices are written inside each Liberty table, and the template keeps the first grid.

`make lib` of 2026-12-20 15:45 UTC refined the four constraint tables of dfxtp_1 to 8 by 8 points (10, 70.7, 188, 500, 750, 1000, 1250 and 1500 ps on both axes), and every one misses at the cap. The check lines at 344 ps, inside the interval from 188 ps to 500 ps, lie 4.0 to 5.1 ps from their tables. The delay table kept its 7 by 7 grid, because its largest candidate residual was 1.47%, against the bound of 2.5%. The release sweep of 2026-12-20 16:01 UTC (`make sweep-release`, 196 cell centres of the refined tables) found 25 centres more than 3 ps from their tables, the largest 4.96 ps, every one in a cell beside that interval on one axis. The refinement report, reports/refinement-sky130_fd_sc_hd__dfxtp_1.md, gives every candidate line with its residual and every sweep point.

## Views

One `make lib` writes every view from the same results.

| view | file | holds | read by |
|---|---|---|---|
| delivered | liberty/tt/CELL.lib | every refined table that met its bound | `make library`, signoff |
| refined | liberty/tt/refined/CELL.lib | every refined table, those that missed included | `make library-refined`, the sweep |
| sample | liberty/tt/sample/CELL.lib | the first grid of the entries of `SAMPLE`, all of dfxtp_1 and the two D setup tables of sdfxtp_1 | signoff's rebuilt check |
| record | liberty/tt/refinement/CELL.tcl | final indices, candidate and seen lines, points, decks and transients of each table | the sweep, the refinement report |

A table that misses its bound at the cap is left out of the delivered library. Assembly stops unless signoff/pending holds a row `suture-lib:refinement:CELL/JOB` with a reason, so a table is never dropped without its row.

`make sample` measures the first grid alone, in build/char-first, and writes build/lib/tt/sample/CELL.lib, which signoff's rebuilt check compares with the committed sample view. The first deck of a refined job is the same deck as the one of `make sample`, so the two views agree within the rebuilt tolerance. An entry of `SAMPLE` is a cell, or CELL/ARC for one arc of it, and the sample view of such a cell holds that arc alone, without pin capacitance. A fault's build measures only what its catch needs, in the fault's copy and on top of the clean results there.

| fault | patch | build in the fault's copy | caught by |
|---|---|---|---|
| setup arc of dfxtp_1 written as hold_rising | tests/faults/setup_as_hold.patch | `make fault-setup-as-hold`, dfxtp_1 assembled from the clean first-grid results | signoff arcs |
| master transmission-gate NMOS length doubled in dfxtp_1 | tests/faults/master_gate_length.patch | `make fault-master-gate`, dfxtp_1 extracted again and its D setup rise table measured | signoff rebuilt |
| setup rise and fall swapped on sdfxtp_1 D | tests/faults/sdfxtp_1_setup_swap.patch | `make fault-setup-swap`, the sdfxtp_1 sample view assembled from the clean results | signoff rebuilt |

The swap can only be caught where the two tables differ. reports/sdfxtp_1-setup-swap.md (`make swap-study`) measures them at (10 ps, 10 ps) and at (10 ps, 500 ps), where signoff's arcs check simulated setup, with a second simulation at fixed offsets beside the search. The fall table lies 56.9 and 97.6 ps above the rise table there.

## Sweep

The sweep is the independent check of the search and the refinement (lib/suture/char/sweep.tcl). A sweep point is the geometric centre of a final grid cell of a table of the refined view. A centre that lies on a seen line moves to the centre of the part of the cell below that line, so the sweep takes only points that the search never saw.

- A coarse window of 17 offsets at 16 ps steps around the table value finds the boundary. A fine window of 33 offsets at 1 ps steps around it, on a lattice shifted by 0.5 ps, gives the sweep value by the search's own crossing rule. The two windows are two decks, 52 transients with their settling runs.
- A window with no boundary, with more than one, or with a pass below a fail fails the point. A table value more than 16 ps off therefore cannot pass.
- The sweep takes the data edge and the output direction of a table from its Liberty name, with a mapping of its own, and builds its own data waveform. A fault in the search's edge mapping is then not copied into its check.
- `make sweep` runs the CI list, the centres of the first and the last cell of each constraint table of the cells of `SWEEP_CELLS`, and fails when a point lies more than 3 ps from its table. `make sweep-release` runs every final grid cell, and `make refinement-report` gives its points in the refinement report of each cell.

## Liberty core

One reader and one writer serve the whole package. The kit header of each corner, the kit tables of the comparison reports, the edit commands, the merge of our cell files and the round trip of the kit files all go through them.

- A library is a tree of nodes, each a Tcl list (`{group TYPE ARGUMENTS ITEMS}`, `{simple NAME VALUE}` and `{complex NAME VALUES LAYOUT}`). Items stay in file order, and every value keeps the text it was read with, quotes included, so an unedited value is written back exactly. `define`, `library_features` and `voltage_map` are complex attributes like any other. Comments are dropped.
- The reader cuts the strings out of the file at their quotes and lets Tcl's list parser read the rest, in which each group body becomes one braced element. It then walks the lists once. Its speed misses the goal of 2 times OpenSTA's time (figures in "Caveats", section Reader speed).
- Anything that this whole-file reader does not expect sends the file to a line reader. The line reader takes attributes without a semicolon at the end of a line, a group's `{` on the next line, several statements on one line and a string with an escaped quote, and it names the file, the line and the token of any error. Reading with `-lines` gives every node its line, which the comparison reports use in their messages.
- A comment may stand anywhere and hold quotes, as a licence header does (`"AS IS"`), and a `/*` inside a string is text. Neither sends the file to the line reader, because a comment is only taken to start where the quotes before it are even in number. `make bench-read` times a copy of the tt file with a licence comment in front, and our ratio to OpenSTA's time on the copy must be within 10% of the ratio on the plain file.
- A file whose name ends in `.gz` is inflated whole before it is read. A truncated or damaged file fails with a gzip error that names it, and so does a file of several gzip members, which zlib would otherwise read only in part.
- Every `function`, `next_state`, `clocked_on`, `enable`, `data_in`, `clear`, `preset`, `when` and `state_function` is parsed as it is read, with Liberty's operators and precedence (inversion, then XOR, then AND, then OR). A string that does not parse stops the read with the file, the line and the cell. The parsed form (`parse_function`, `evaluate_function`) serves the side-state enumeration that comes later. An unedited string is never rewritten.
- A failed read loads nothing.

Beyond plain groups and attributes, both readers take the constructs below. The kit's SRAM macro libraries use the bus pins and bus types.

| construct | example | read as |
|---|---|---|
| continued string | `table : "L L : - : L, \` with the next rows on the lines after | one string whose text keeps each backslash and line break, written back as it was read |
| bus and bundle pins | `bus (D)` with `bus_type : bus8`, `pin (D[7:0])`, `pin (D[3])`, `bundle (Q)` with `members (Q0, Q1)` | groups like any other, with the range as the pin's argument |
| bus type | `type (bus8)` with `bit_width`, `bit_from` and `bit_to` | a group in the library header |
| expression | `vil : 0.3 * VDD;`, `vimax : VDD + 0.3;` | a simple value kept as text, its tokens joined by single spaces |

- An expression holds numbers, names, `+`, `-`, `*`, `/` and parentheses. A value with a second operand and no operator between them is still an error ("a second value, or a semicolon is missing"). `scale_units` refuses an expression that it would have to scale and names the group path, so that nothing is left in the old unit.
- A bus range is written `NAME[N:M]` or `NAME[N]`. The whole-file reader takes it without spaces and leaves any other spacing to the line reader, which keeps the text as written. A range without its closing bracket fails with its line.
- `get_pins` gives every `pin`, `bus` and `bundle` group of a cell, each bus and bundle followed by the pin groups inside it. A pin inside a bus or bundle takes the direction of its bus or bundle unless it has its own. `get_statetable_rows` splits a statetable's `table` into rows of three fields (input values, current internal values, next internal values), with continued lines joined, and checks each row against the statetable's nodes.

The commands of the core and its edits are listed in "Commands", section Liberty commands.

## Why extracted layouts

We characterise the kit's layout as Magic extracts it, with capacitance only and with the diffusion areas and perimeters (`ad`, `as`, `pd`, `ps`) of every device. The kit's plain SPICE netlist carries none of these, so its junction capacitance is missing and its delays come out short. tests/netlist.test checks both facts, and that the two views hold the same devices on the same nets.

Magic writes no stress parameters, and the BSIM4 stress terms of the hvt pfet and nfet models act only when `sa` and `sb` are given. The netlist step therefore reads the cell's subcircuit in the kit's CDL (spice/cdl.tcl) and takes the one set of `sa`, `sb` and `sd` that all its devices carry. That set is `sa=0.265 sb=0.265 sd=0.28` for all six cells of the project. The step adds it to every extracted device before the netlist checks read the file. A cell with no CDL subcircuit, or whose CDL devices carry more than one set, stops the extraction with its name, because a per-device match would be needed and is not built. The kit's CDL lies under sky130A's libs.ref for sky130_fd_sc_hd and beside sky130A for sky130_fd_sc_hdll, so each kit has a path of its own.

`make compare` runs the clk_q deck over the 7 by 7 grid at tt on three views, each from its own path and make rule, and writes "Netlist comparison for sky130_fd_sc_hd__dfxtp_1" (reports/netlist-comparison.md). Its run of 2026-12-20 12:33 UTC gives these median errors against the kit's tt tables:

| netlist | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| plain | -28.4% | -37.8% | +5.4% | -15.1% |
| extracted without stress | +1.9% | +3.8% | +14.6% | -1.3% |
| extracted with stress (delivered) | -1.0% | +3.4% | +1.1% | +1.5% |

- The plain netlist misses the kit median by far more than signoff's bound, so it is not the delivered view.
- Without stress, rise_transition ran 10.8% to 15.7% slow at every point and cell_rise 12% slow at the largest load in the same run, because the pull-up on Q was weaker than in the kit's own characterisation.
- With the CDL's values every one of the 196 delay and slew entries lies within -2.2% to +5.2% of the kit in the same run.

signoff's reference check was run again on the stress netlist (`signoff run signoff/suture.toml` of 2026-12-20 12:29 UTC, which ended in SIGNOFF PASS). The per-table medians of its reference file, build/signoff/suture/models/reference.tt.csv, taken from its own_ps and kit_ps columns, are the same as above: cell_rise -1.0%, cell_fall +3.4%, rise_transition +1.1% and fall_transition +1.5%. The check's own figure, the median of the absolute errors over all 196 entries, is 1.7% in that run, against 5.4% from the netlist without stress (`signoff run signoff/suture.toml` of 2026-12-19). signoff reports the constraint tables of that run without judging them, and they lie 16.1% from the kit's at the median.

## Repository layout

| folder | contents |
|---|---|
| lib/suture | the package: Liberty reader, writer, function strings, queries, edits, unit scaling, header and lookup (liberty/), extraction, CDL reader, decks and log reader (spice/), jobs, search replay, refinement, sweep and assembly (char/), comparison and refinement reports (report/) |
| bin/suture | the shell, `suture SCRIPT.tcl` or `suture COMMAND ARGS` |
| cells | one recipe per cell |
| corners | operating conditions and the kit Liberty that each corner reads |
| decks | ngspice deck templates |
| synth | the counter and the Yosys script that maps it onto kit cells |
| sta | the OpenSTA script and SDC of the round-trip and edit comparisons |
| bench | benchmarks, not tests: deck memory and transient time, Liberty reading |
| liberty/tt | the committed Liberty views and refinement records, generated by `make lib` |
| signoff | suture.toml, the locked suture.limits.toml, pending |
| tests | tcltest suites, tests/run, cases/, faults/, python/ |
| reports | committed reports, each naming the run that made it |
| doc | design.md, commands.md, caveats.md, budget.md, design_review.rst |
| .ci/run | the CI script |
