Design review findings
======================

The plan had three design review rounds. This table holds the findings of the first, DR1 to
DR14, of the second, on index refinement, the seeded search and the sweep, DR15 to DR19, and of
the third, on the stress parameters of the kit's CDL, DR20 to DR23, and one fault found later,
I32. Each row gives the case that failed, the fix we made or the reason there is none yet, and
the test or run that covers it. Where the part comes with a later cell or issue, the row says
so, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 16 7 24 26 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - hold bracket does not straddle at small slews
     - serious
     - sdfxtp_1 D hold fall at (10 ps, 10 ps) passed at -33.3 ps and -60 ps and failed from
       -90 ps, so both ends of a bracket one clock ramp plus one data ramp wide passed and the
       arc was lost.
     - A point without a seed, and a seeded point that falls back, take the full bracket of the
       half period on both sides of the clock edge. When both ends give the same verdict, the
       failing end moves outward by the bracket's width, at most four times, and then the job
       fails with an error line (decks/constraint.sp, replayed by ``replay_search`` in
       lib/suture/char/search.tcl). A widened end beyond the half period
       would move the test data edge past a neighbouring edge, so the deck's frame check stops
       the job there; on dfxtp_1 every boundary lies inside the first bracket.
     - tests/search.test search-4 (a search that needs one widening succeeds), search-5
       (five widenings fail) and search-38, the log of the sdfxtp_1 D hold fall deck at
       (10 ps, 10 ps) in tests/cases/logs, whose first bracket fails at -490 ps and passes at
       +490 ps and whose value lands at -76.9 ps, between -90 and -60 ps.
   * - DR2
     - no clock-to-Q at the test edge for eight tables
     - serious
     - edfxtp_1 DE setup fall and hold rise, dlclkp_1 GATE setup fall and hold rise and the four
       dlxtp_1 D tables have no output edge at edge 2 or 4, so a pushout criterion can never
       pass.
     - Each constraint arc names its criterion in the cell recipe, once or per data edge, and
       all four are built. Held passes while the output stays within 10% of the swing of its
       rail from the test edge to the next active edge. Latch takes the transparent D to Q
       delay of edge 2 as its reference, judges setup by 1.10 times it before the latch opens
       again and hold by the 10% rule up to the opening edge. Gated clock judges the CLK to GCLK
       pulse by 1.10 times the reference pulse, up to the falling CLK edge. The written value
       is the crossing of the limit in every case. The recipe reader refuses a criterion that
       is not built.
     - The eight decks at (10 ps, 10 ps), each with its log in tests/cases/logs replayed:
       tests/search.test search-34 (edfxtp_1 DE setup fall and hold rise, both cases) and
       search-43 (the four dlxtp_1 D tables), tests/clock_gate_char.test clock_gate_char-4 (the
       four dlclkp_1 GATE tables). Canned copies just inside and just outside each limit:
       search-36, search-44 and clock_gate_char-6, with search-37, search-45 and a verdict that
       its figures contradict. The verdicts at their limits: search-30 to search-33 (held),
       search-40 to search-42 (latch), clock_gate_char-1 to clock_gate_char-3 (gated clock).
       Second simulations at the written value plus and minus 2 ps: search-39, search-46,
       search-47 and clock_gate_char-14. tests/recipe.test recipe-3 refuses an unbuilt
       criterion.
   * - DR3
     - the netlist fault crashes ngspice
     - serious
     - special_nfet_01v8 at w = 0.36 um has no bin above l = 0.18 um, so the master
       transmission-gate NMOS of dfxtp_1 at l = 0.30 um stops ngspice, and signoff counts a
       crash as no catch.
     - tests/faults/master_gate_length.patch doubles the channel as two series devices of
       l = 0.15 um on one gate.
     - The faults check of ``signoff run signoff/suture.toml``, where the master_gate_length
       item shows rebuilt failing on six entries, not a build error. ``make fault-study``
       (tests/faults/master_gate_study.tcl) runs the setup tables of the patched dfxtp_1, and
       reports/master-gate-fault.md gives setup shifts of +1.2 to +37.3 ps on the netlist
       with stress values. One fall_constraint entry moves by 3 ps or less, which
       signoff/pending lists.
   * - DR4
     - a failed measure reads as a pass, or fails every deck
     - serious
     - At the failing end Q never moves, ngspice prints "measure ... failed!" and leaves no
       vector, and a verdict "fail if tq > limit" printed pass. A reader that fails on every
       error line fails every constraint deck instead.
     - Every capture figure starts as a sentinel before its ``meas``, and a pass needs a
       capture at or above zero. The log reader accepts a failed measure only for t_capture,
       t_rail and q_worst, and only as ngspice's pair of lines for it. The replay derives every
       verdict again from the printed figures.
     - tests/logread.test logread-1 (failed capture measures give fail verdicts and a good
       job), logread-2 (a failed measure of another figure fails), logread-3 (a failed
       reference measure fails), logread-5 (a misspelled node fails) and logread-11 (a pass
       with an empty capture figure is rejected). tests/search.test search-3, search-8 and
       search-9 (a printed verdict that its figures contradict is caught).
   * - DR5
     - one clock period cannot serve all slews and corners
     - serious
     - A 1.5 ns slew is a 2.5 ns ramp, the hold failing end at (1.5 ns, 1.5 ns) needs a 7.2 ns
       period, and at 0.162 pF dfxtp_1's Q is still 38.6 mV from VDD 4 ns after the edge.
     - A settling run per clock-slew row sizes the half period of each grid point from the two
       ramps and the settling time. Each deck checks that the output has settled before edges
       2 and 4, and stops with an error line if it has not.
     - tests/deck.test deck-1 to deck-5 (setup, hold and delay decks at (1.5 ns, 1.5 ns) keep
       their PWL times in order and their clock on both rails), deck-6 (a half period shorter
       than the clock ramp is caught) and deck-12 (the settle check fails a dfxtp_1 delay deck
       at a short half period).
   * - DR6
     - index refinement has no cap and splits on noise
     - serious
     - The kit's constraint tables bend by 2.9 to 33 ps between their three points, so every
       table would split, and a 1 ps quantised value makes a 1.5 ps split decision random.
     - The written value is the interpolated crossing of the criterion (``crossing`` in
       lib/suture/char/search.tcl). Index refinement splits each first interval at most twice
       (lib/suture/char/refine.tcl), and a table that still misses at that cap is left out of
       the delivered library and listed with its measured error.
     - tests/search.test search-11 to search-13 (the crossing between the last passing and
       failing offsets) and search-14 (the written value of a real point lies inside its final
       bracket). tests/refine.test refine-7 (no axis passes 9 points) and refine-8 (a bent table
       quantised to 1 ps stays within the cap and reports its miss). ``make lib`` of 2026-12-20
       15:45 UTC: all four dfxtp_1 constraint tables miss at the cap by 4.0 to 5.1 ps, and
       signoff/pending lists each.
   * - DR7
     - CI does not fit 60 minutes on 2 cores
     - serious
     - With refined grids the six cells need about 163 CPU minutes of constraints and the whole
       CI chain about 219, at least 110 minutes on 2 cores.
     - ``make lib`` characterises and refines every cell, and its views are committed under
       liberty/tt/. CI merges the committed cells, measures the first grid of the make variable
       SAMPLE afresh (dfxtp_1) and prints it, and signoff's rebuilt check compares it with the
       committed sample view.
     - A timed .ci/run on a clean clone under ``taskset -c 0,1``, entered in doc/budget.md.
       CI run 2 there took 16 min 46 s with SIGNOFF PASS.
   * - DR8
     - the full-bracket sweep is too slow for CI and release
     - serious
     - A 16 ps scan over the whole bracket costs 329 transients per point on average and 502 at
       (1.5 ns, 1.5 ns), 15 to 83 CPU hours for a release sweep.
     - A window on the table value, 17 coarse and 33 fine points in two decks, 52 transients
       with their settling runs (lib/suture/char/sweep.tcl). A window with no boundary or two
       fails.
     - tests/sweep.test: the committed log pair of one point in the last cell of setup rise
       counts 52 transients, a table value planted 20 ps off fails the check, and windows with
       two crossings or none fail.
   * - DR9
     - transient time understated
     - moderate
     - A four-edge transient at a 5 ns period lasts 22.5 to 27 ns, 0.76 to 0.91 s at 33.6 ms per
       ns, against the 0.2 to 0.5 s first planned.
     - The period is set per clock-slew row, and the budget table is measured again from the
       first full cell.
     - doc/budget.md, with the job times of ``make sample`` and the time of one transient at
       (1.5 ns, 1.5 ns) from reports/benchmark.md, 0.94 s for 81.1 ns on the netlist with
       stress values.
   * - DR10
     - rebuilt tolerance below the bisection step
     - moderate
     - The final bracket is 0.5 to 1 ps wide and signoff's rebuilt allows 1% or 0.5 ps, so one
       flipped verdict fails rebuilt for any value under 50 to 92 ps.
     - The interpolated crossing of DR6, which keeps the written value continuous, so a rebuild
       does not flip with a single verdict.
     - The rebuilt check of ``signoff run signoff/suture.toml`` on the CI sample, and its
       master_gate_length fault that must still fail it. reports/rebuilt-tolerance.md: a
       rebuild with reltol changed by 1% passes rebuilt, its largest change 0.30 ps.
   * - DR11
     - hdll corners and header differ from hd
     - moderate
     - sky130_fd_sc_hdll ships only three corners, with ``slew_derate_from_library`` 0.75 and a
       ``snps_predriver`` driver model, so with the hd header the hdll ramps would be 33% slow.
     - The ramp comes from the header that each corner reads, and no predriver is written. The
       ss and ff corners are the two that both kits ship. The hdll signoff configuration comes
       with the hdll twins.
     - tests/header.test header-4 (the hdll tt header reads derate 0.75 and a 1.875 ns ramp at
       1.5 ns), ramp-1 (2.5 ns with the hd header) and ramp-2. tests/corner.test bad-2 (a
       corner of kit nokit fails).
   * - DR12
     - near-zero constraints finer than the 1 ps stop
     - moderate
     - Kit entries such as sdfxtp_1 D setup fall at (1.5 ns, 10 ps), -2.7 ps, lie where
       signoff's "disturbed 30% short" step is under 1 ps.
     - The interpolated crossing of DR6. Should signoff's disturbance still fail at such an
       entry, the row goes on signoff/pending as a 'tool:' row with its evidence, and the sweep
       stands in.
     - tests/behaviour.test behaviour-1 (on a behavioural flip-flop with a known boundary at
       +2.0 ps the search lands within 0.2 ps), behaviour-2 and behaviour-3. tests/search.test
       search-15 and search-16 (dfxtp_1 setup and hold pass 2 ps above the written value and
       fail 2 ps below).
   * - DR13
     - ngspice keeps every plot of a ``.control`` loop
     - moderate
     - 100 transients of 27 ns held 283 MB, so a 500-transient deck would hold 1.4 GB and eight
       jobs about 20 GB.
     - ``destroy all`` after the figures of each transient are printed, in every deck
       template.
     - reports/benchmark.md, "Benchmark of the constraint deck": 81.0 MB peak for a deck of
       100 transients, against 1 GB.
   * - DR14
     - timed paths through kit cells from plain netlists
     - moderate
     - A path with 45% of its delay in kit combinational cells from the plain netlist would
       miss 10% by itself, about 16%.
     - Timed paths use the six cells, and a kit combinational cell on a path is simulated from
       its Magic-extracted layout. Timed paths are not built yet.
     - Later issue, with timed paths: the report names the netlist view of every cell on each
       path.
   * - DR15
     - dropped lines add up at the cell centre
     - serious
     - Two row and two column candidates of one cell, each 1.49 ps off and of one sign, are all
       dropped under a 1.5 ps bound, and the centre then misses by about 3 ps. A clock-axis line
       judged at the first data indices is never judged at a data index added later.
     - A line joins at more than 1.0 ps, and the planner alternates the axes until a round of
       each adds no line, measuring every dropped line again at the indices that the other axis
       gained.
     - tests/refine.test refine-1 to refine-3 (0.99 ps stays out, 1.01 ps joins, 1.0 ps stays
       out), refine-4 (four dropped 0.99 ps residuals leave the centre within 2 ps) and refine-5
       (an index_1 line dropped in round 1 joins in round 3).
   * - DR16
     - CI past 60 minutes with a refined sample
     - serious
     - One refined dfxtp_1 constraint table takes 12 minutes of CPU at 9 by 9, and the fault's
       patched netlist made make rebuild the whole cell.
     - The CI sample is the committed sample view at the first grid, written by ``make lib`` from
       the same results and measured again by ``make sample``. A fault's build measures only
       what its catch needs (``make fault-master-gate`` measures one table).
     - The budget table of doc/budget.md: the refined tables of ``make lib`` of 2026-12-20
       15:45 UTC, and the CI time on 2 cores with the faults stage.
   * - DR17
     - the swap fault is copied into its own check
     - serious
     - The sweep used the search's deck code for the data edge and output direction, so a
       patch to that mapping would swap the sweep too.
     - The sweep maps each Liberty table to its data edge and output direction with a mapping
       of its own and builds its own data waveform. The swap patch goes into assembly's naming
       of the sdfxtp_1 D setup tables, the two tables join the sample view (make variable
       ``SAMPLE``), and the fault's build, ``make fault-setup-swap``, assembles that view from
       the clean first-grid results in the fault's copy.
     - The ``[[fault]]`` entry of tests/faults/sdfxtp_1_setup_swap.patch in
       signoff/suture.toml, caught by signoff's rebuilt check, and
       reports/sdfxtp_1-setup-swap.md (``make swap-study``), where rise and fall setup of
       sdfxtp_1 D differ by 56.9 ps at (10 ps, 10 ps) and by 97.6 ps at (10 ps, 500 ps), the
       point of signoff's setup check, by the search and by a second simulation at fixed
       offsets. tests/sweep.test keeps the mapping cases (setup and hold, rise and fall, and an
       unknown table or timing_type fails) and the data waveform cases.
   * - DR18
     - a seeded bracket that falls back breaks the iteration cap
     - serious
     - At (1.5 ns, 1.5 ns), 2 seeded ends, 7 doublings and a full bracket of 17 come to 26
       transients, over the cap of 24.
     - At most two doublings before the fall-back, so 21 transients at worst.
     - tests/search.test search-18 (two doublings and a fall-back land within 21 transients at
       a half period of 9780 ps) and search-19 (a third doubling is refused).
   * - DR19
     - the library budget left out the candidate lines
     - moderate
     - Counting dropped candidate lines, a 5 by 5 table measures about 57 points, and neighbour
       seeds of plus or minus 32 ps miss between first-grid points.
     - Candidate points are seeded from the interpolated table, and the budget counts every
       measured point.
     - ``make lib`` of 2026-12-20 15:45 UTC: 176 measured points and 1442 to 1444 transients
       per dfxtp_1 constraint table, 8.2 transients per point (doc/budget.md).
   * - DR20
     - committed Liberty goes stale when the netlist changes
     - severe
     - With the stress values, dfxtp_1 rise_transition and cell_rise at 122.5 ps and 162 fF
       drop by 12.7% and 11.3%, so CI's fresh sample would fail rebuilt against the committed
       file and the faults check would lose its catch.
     - The netlist change lands together with a fresh ``make lib`` of dfxtp_1 and the
       regenerated liberty/tt file. There is no sample view yet.
     - The clean-clone ``.ci/run`` of the landing, ending in SIGNOFF PASS with the
       master_gate_length fault caught by rebuilt (doc/budget.md).
   * - DR21
     - the project's netlist reader cannot read the CDL
     - severe
     - ``read_netlist`` stops on ``topography=normal`` in the kit's CDL, the hdll CDL lies
       beside sky130A, and stress added at write time would trip extraction's check that the
       written devices equal the raw ones.
     - A CDL reader of its own (spice/cdl.tcl) that reads sa, sb, sd and m as numbers and keeps
       every other parameter as text, one CDL path per kit, and the stress values added to the
       raw netlist before the checks read it.
     - tests/netlist.test cdl-1 (two sets of sa fail naming the cell), cdl-2 (no subcircuit of
       the cell), cdl-3 (missing CDL file, by its path), cdl-5 and cdl-6 (text parameters kept),
       cdl-9 (one path per kit), cdl-11 (a unit suffix fails), extract-11 (every device carries
       sa=0.265 sb=0.265 sd=0.28) and extract-4 (device count, W and L against the kit's plain
       netlist after parallel devices are merged). tests/stress.test stress-1, a second
       simulation of one nfet_01v8 and one pfet_01v8_hvt with and without the values.
   * - DR22
     - hdll cells from GDS come out in another port order
     - moderate
     - Magic extracts hdll dfrtp_4 from GDS as ``VGND VPWR RESET_B VPB VNB CLK D Q`` against
       the CDL's ``CLK D RESET_B VGND VNB VPB VPWR Q``, and the port check reads a kit SPICE
       netlist that hdll does not ship.
     - Comes with the hdll twins of the next release: the ``.subckt`` line rewritten in the
       CDL's port order, ports checked against the CDL, and the special_nfet_01v8 difference
       reported. signoff/pending lists it.
     - Next release: the extracted hdll dfrtp_4 has the CDL's port order, and a copy with two
       ports swapped fails the check.
   * - DR23
     - a comparison view without a producer, and reports from the old netlist
     - moderate
     - Once build/netlist carries stress, ``make compare`` would report it as the extracted view,
       and the reports of the old netlist would stand unmarked.
     - Each view has its own path and make rule (build/compare/netlist/plain and nostress, and
       the delivered build/netlist), ``make compare`` runs all three in one run, and the
       reports are made again on the stress netlist.
     - reports/netlist-comparison.md with three rows from one run, and the master-gate study of
       reports/master-gate-fault.md run again on the stress netlist. tests/compare.test
       report-1 to report-4.
   * - I32
     - clear arc measured with CLK low only
     - moderate
     - With CLK high at (0.75 ns, 0.5 fF), fall_transition was 59.8 ps against the written
       56.6 ps.
     - Both clock levels measured, each table the slower.
     - tests/reset_flop.test reset_flop-13.
