# Setup shift under the master transmission-gate fault

We ran dfxtp_1 D setup_rising with the fault of tests/faults/master_gate_length.patch applied to a copy of the project, and compared each table entry with the clean result. The patch doubles the channel length of the master transmission-gate NMOS as two series devices of l = 0.15 um. The fault is caught by signoff's rebuilt check only if setup moves by more than 3 ps.

Made by `make fault-study` on 2026-12-19, from the results in build/char/tt/sky130_fd_sc_hd__dfxtp_1 and build/fault-study.

| table | clock slew (ps) | data slew (ps) | clean (ps) | with the fault (ps) | shift (ps) |
|---|---|---|---|---|---|
| rise_constraint | 10 | 10 | 73.2 | 95.5 | +22.3 |
| rise_constraint | 10 | 500 | 182.9 | 200.5 | +17.6 |
| rise_constraint | 10 | 1500 | 254.3 | 276.7 | +22.3 |
| rise_constraint | 500 | 10 | 0.4 | 30.0 | +29.6 |
| rise_constraint | 500 | 500 | 98.8 | 125.5 | +26.8 |
| rise_constraint | 500 | 1500 | 154.8 | 181.3 | +26.5 |
| rise_constraint | 1500 | 10 | -6.4 | 31.6 | +38.0 |
| rise_constraint | 1500 | 500 | 86.3 | 122.3 | +36.1 |
| rise_constraint | 1500 | 1500 | 136.1 | 170.7 | +34.6 |
| fall_constraint | 10 | 10 | 113.6 | 135.5 | +21.8 |
| fall_constraint | 10 | 500 | 335.7 | 359.1 | +23.4 |
| fall_constraint | 10 | 1500 | 667.1 | 706.4 | +39.2 |
| fall_constraint | 500 | 10 | 8.2 | 20.7 | +12.5 |
| fall_constraint | 500 | 500 | 225.2 | 240.6 | +15.4 |
| fall_constraint | 500 | 1500 | 552.5 | 583.2 | +30.7 |
| fall_constraint | 1500 | 10 | -62.0 | -59.0 | +3.0 |
| fall_constraint | 1500 | 500 | 153.6 | 161.6 | +8.0 |
| fall_constraint | 1500 | 1500 | 476.7 | 499.5 | +22.8 |

The largest shift is 39.2 ps. The smallest is +3.0 ps, in fall_constraint at a clock slew of 1500 ps and a data slew of 10 ps.
