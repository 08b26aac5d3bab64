# Assembly test inputs

These files feed tests/assemble.test. They are written for the test and are not measurements.

- `tt/sky130_fd_sc_hd__dfxtp_1/JOB/result.tcl` are result files in the layout of `build/char/tt/CELL/JOB/result.tcl`, with plausible numbers in SI units. Each carries a `note` key that says so.
- The setup and hold tables of the rise and fall jobs differ at every point, so a swap of rise_constraint and fall_constraint shows in the written library.
- `nosize.lef` holds a dfxtp_1 macro without SIZE.
