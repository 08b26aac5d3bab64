# Assembly test inputs

The dfxtp_1 files feed tests/assemble.test. They are written for the test and are not measurements.

- `tt/sky130_fd_sc_hd__dfxtp_1/JOB/result.tcl` are result files in the layout of `build/char/tt/CELL/JOB/result.tcl`, with plausible numbers in SI units. Each carries a `note` key that says so.
- The setup and hold tables of the rise and fall jobs differ at every point, so a swap of rise_constraint and fall_constraint shows in the written library.
- `nosize.lef` holds a dfxtp_1 macro without SIZE.

The dlclkp_1 files feed tests/clock_gate_char.test, which writes the clock gate from them and reads it back.

- `tt/sky130_fd_sc_hd__dlclkp_1/JOB/result.tcl` are measurements. They come from `::suture::char::char_job` runs of all six jobs of the dlclkp_1 recipe on the first grid at tt (7 by 7 for clk_gclk, 3 by 3 for the constraint jobs), with a folder under build/test-scratch, run on 2026-12-20 between 19:58 and 20:01 UTC, and are copied unchanged.
