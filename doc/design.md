# Design

suture-lib is a Tcl 8.6 package, `suture` in lib/suture, driven by make and by the shell bin/suture. It characterises the sequential cells of sky130_fd_sc_hd with ngspice and writes Liberty that OpenSTA and Yosys read. The `signoff` command then judges that Liberty against fresh ngspice runs and against the kit's own tables.

This release characterises sky130_fd_sc_hd__dfxtp_1 at the tt corner (25 C, 1.80 V):

- CLK to Q delay and output transition over a 7 by 7 grid of clock slew and load,
- D setup_rising and hold_rising over a 3 by 3 grid of clock and data slew, by 10% pushout of clock to Q,
- the pin capacitance of CLK and D.

The package also reads and writes every Liberty file that the kit ships for sky130_fd_sc_hd, 16 NLDM corners and 2 `_ccsnoise` files, with nothing lost. liberty-parser finds each copy equal to its original, every token comes back in order, and OpenSTA prints the same timing report with the tt file and with its copy (`bash .ci/run`, CI run 4 in "Budget", section Runs). The edit commands (subset, merge, unit rescale and rename) each undo to the kit's tt file again under the same comparison (CI run 6).

## Data flow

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

- Every arrow is a make rule. One deck is one job, in a run folder of its own. A job that fails leaves no result file, so nothing downstream of it is written.
- From the kit's Liberty we read only the header: units, thresholds and `slew_derate_from_library`. Inputs are straight ramps sized from these values, so with the hd header a 1.5 ns table slew is a 2.5 ns full-swing ramp (tests/header.test ramp-1).
- A constraint deck runs its whole bisection inside the ngspice `.control` block, so the models are loaded once per table. Every figure that a verdict uses starts as a sentinel, and the deck checks that the output has settled before each measured edge.
- ngspice can fail the last step of a transient with "Timestep too small" at its stop time, after every point that the deck measures. On dfxtp_1 with the planted master-gate fault this happened in 31 transients of one `make sample`, and in none of the clean cell's `make lib` run beside it. The step before lands a hair short of the stop time, and where it lands depends on the stop time itself. When we rounded the stop time to 10 ps, the failing transients moved but did not go away. Each delay and constraint deck therefore prints the stop time before every transient. The log reader accepts the failure only at that time, within the four digits that ngspice prints, and only when ngspice's "aborted" line follows. The deck still checks that the data reach the stop time less one step.
- The log reader fails on any line it does not know. It derives every verdict again from the printed figures and replays the search. The written constraint is the point where the pushout crosses 1.10 times the reference clock to Q, interpolated between the last passing and the first failing offset.
- Cell assembly takes pins, functions and power pins from the recipe and the area from the kit LEF. The merged library carries the corner's header and an `operating_conditions` group, and its name carries the corner.

## Liberty core

One reader and one writer serve the whole package. The kit header of each corner, the kit tables of the comparison reports, the edit commands, the merge of our cell files and the round trip of the kit files all go through them.

- A library is a tree of nodes, each a Tcl list (`{group TYPE ARGUMENTS ITEMS}`, `{simple NAME VALUE}` and `{complex NAME VALUES LAYOUT}`). Items stay in file order, and every value keeps the text it was read with, quotes included, so an unedited value is written back exactly. `define`, `library_features` and `voltage_map` are complex attributes like any other. Comments are dropped.
- The reader cuts the strings out of the file at their quotes and lets Tcl's list parser read the rest, in which each group body becomes one braced element. It then walks the lists once. Its speed misses the goal of 2 times OpenSTA's time (figures in "Caveats", section Reader speed).
- Anything that this whole-file reader does not expect sends the file to a line reader. The line reader takes comments that hold quotes, attributes without a semicolon at the end of a line, a group's `{` on the next line and several statements on one line, and it names the file, the line and the token of any error. Reading with `-lines` gives every node its line, which the comparison reports use in their messages.
- Every `function`, `next_state`, `clocked_on`, `enable`, `data_in`, `clear`, `preset`, `when` and `state_function` is parsed as it is read, with Liberty's operators and precedence (inversion, then XOR, then AND, then OR). A string that does not parse stops the read with the file, the line and the cell. The parsed form (`parse_function`, `evaluate_function`) serves the side-state enumeration that comes later. An unedited string is never rewritten.
- A failed read loads nothing.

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
| lib/suture | the package: Liberty reader, writer, function strings, queries, edits, unit scaling, header and lookup (liberty/), extraction, CDL reader, decks and log reader (spice/), search replay and assembly (char/), comparison reports (report/) |
| bin/suture | the shell, `suture SCRIPT.tcl` or `suture COMMAND ARGS` |
| cells | one recipe per cell |
| corners | operating conditions and the kit Liberty that each corner reads |
| decks | ngspice deck templates |
| synth | the counter and the Yosys script that maps it onto kit cells |
| sta | the OpenSTA script and SDC of the round-trip and edit comparisons |
| bench | benchmarks, not tests: deck memory and transient time, Liberty reading |
| liberty/tt | the committed cell Liberty, generated by `make lib` |
| signoff | suture.toml, the locked suture.limits.toml, pending |
| tests | tcltest suites, tests/run, cases/, faults/, python/ |
| reports | committed reports, each naming the run that made it |
| doc | design.md, commands.md, caveats.md, budget.md, design_review.rst |
| .ci/run | the CI script |
