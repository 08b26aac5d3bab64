# Setup shift under the master transmission-gate fault

We ran dfxtp_1 D setup_rising with the fault of tests/faults/master_gate_length.patch applied to a copy of the project, and compared each table entry with the clean result. The patch doubles the channel length of the master transmission-gate NMOS as two series devices of l = 0.15 um. signoff's rebuilt check catches the fault once any entry moves by more than 1% or 0.5 ps. We ask for more than 3 ps at every entry, so that the catch does not rest on a single table.

Made by `make fault-study` on 2026-12-20, from the first-grid results in build/char-first/tt/sky130_fd_sc_hd__dfxtp_1 and build/fault-study.

| table | clock slew (ps) | data slew (ps) | clean (ps) | with the fault (ps) | shift (ps) |
|---|---|---|---|---|---|
| rise_constraint | 10 | 10 | 68.3 | 90.6 | +22.3 |
| rise_constraint | 10 | 500 | 190.2 | 207.8 | +17.5 |
| rise_constraint | 10 | 1500 | 289.3 | 311.0 | +21.7 |
| rise_constraint | 500 | 10 | -12.5 | 16.3 | +28.8 |
| rise_constraint | 500 | 500 | 97.7 | 124.2 | +26.5 |
| rise_constraint | 500 | 1500 | 181.2 | 207.6 | +26.5 |
| rise_constraint | 1500 | 10 | -52.7 | -15.7 | +36.9 |
| rise_constraint | 1500 | 500 | 51.9 | 87.3 | +35.4 |
| rise_constraint | 1500 | 1500 | 128.7 | 163.2 | +34.4 |
| fall_constraint | 10 | 10 | 105.8 | 125.7 | +19.9 |
| fall_constraint | 10 | 500 | 315.0 | 336.8 | +21.7 |
| fall_constraint | 10 | 1500 | 601.0 | 638.2 | +37.3 |
| fall_constraint | 500 | 10 | -15.8 | -5.2 | +10.6 |
| fall_constraint | 500 | 500 | 187.4 | 201.5 | +14.1 |
| fall_constraint | 500 | 1500 | 470.0 | 499.3 | +29.3 |
| fall_constraint | 1500 | 10 | -116.5 | -115.4 | +1.2 |
| fall_constraint | 1500 | 500 | 83.5 | 90.2 | +6.7 |
| fall_constraint | 1500 | 1500 | 361.6 | 383.2 | +21.6 |

The largest shift is 37.3 ps. The smallest is +1.2 ps, in fall_constraint at a clock slew of 1500 ps and a data slew of 10 ps.

The smallest shift of each table is +17.5 ps in rise_constraint and +1.2 ps in fall_constraint. 1 of the 18 entries moves by 3 ps or less.
