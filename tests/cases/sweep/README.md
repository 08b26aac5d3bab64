# Constraint sweep cases

These files feed tests/sweep.test. The library, the record and the synthetic logs were written for the tests and are not measurements.

| file | what it holds | used by |
|---|---|---|
| planted.lib | a dfxtp_1 with the four D constraint tables in ns. Setup rise has 120.3 ps at all four corners of its first cell. Hold rise has index_2 (20, 400, 1600) ps, and hold fall is 4 by 3. Every other cell has four different corners. | centres, table values, point lists, the planted job |
| record.tcl | a refinement record without hold fall. Setup fall has seen lines at 866.025 ps and 658.037 ps on index_1 and at 200 ps on index_2. | seen lines, the missing table |
| coarse_two.log | a coarse window at 100 ps + 16 k ps whose verdict changes three times | more than one boundary |
| coarse_all_pass.log, coarse_all_fail.log | the same window passing or failing at every offset | no boundary |
| coarse_inverted.log | the same window passing up to 100 ps and failing above | a pass below a fail |
| fine_ten.log | ten offsets from 90.5 to 99.5 ps with the ratios of the worked calculation in the test's comment | the crossing |
| fine_ten_reversed.log | fine_ten.log run from 99.5 ps down | the crossing in the other order |
| coarse_planted.log, fine_planted.log | the coarse window at 120.3 ps and the fine window that follows from it, for a cell that crosses at 100.3 ps | the planted value 20 ps off |
| last_cell_coarse.log, last_cell_fine.log | ngspice logs of dfxtp_1 setup rise at the centre of its last cell (866.025 ps, 866.025 ps), whose table value was 110.626145348 ps | 52 transients or fewer |

The passing offsets of the synthetic logs capture at 1.05 times a 100 ps reference and the failing ones at 1.20 times, except in the planted and ten-ratio logs, whose captures the test comments give. make_logs.tcl writes every synthetic log of this folder and uses no suture code. Run it with `tclsh tests/cases/sweep/make_logs.tcl`.

The two last_cell logs come from `bin/suture sweep_job tt sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/1_1`, run in a copy of the project after `bin/suture extract sky130_fd_sc_hd__dfxtp_1` and `make library`, with a refinement record whose seen lines were empty. They are the deck.log files of build/sweep/tt/sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/1_1/coarse and fine.
