# Liberty reading benchmark

We time our reader `::suture::liberty::read_tree` against OpenSTA's `read_liberty` and liberty-parser's `parse_liberty` on two files of the sky130_fd_sc_hd kit, the tt file and the ss ccsnoise file. Every reader runs in a process of its own under GNU time, which gives the wall time, the user time and the peak resident memory. The start of each tool is timed alone in the same way (the interpreter with its package loaded and no file read), so every reader has a time for the whole process and a time less its start. Every figure is the median of its own 3 values, and the runs go one at a time in a fixed order.

On sky130_fd_sc_hd__tt_025C_1v80.lib our reader takes 1.41 s less start, against 0.49 s for OpenSTA and 10.34 s for liberty-parser, which is 2.88 times OpenSTA's time and 0.14 times liberty-parser's.
On sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib our reader takes 8.55 s less start, against 1.98 s for OpenSTA and 49.64 s for liberty-parser, which is 4.32 times OpenSTA's time and 0.17 times liberty-parser's.

- The goal of at most 2 times OpenSTA's time is missed on both files, both as a whole process and less start.
- The goal of at most a fifth of liberty-parser's time is met on both files, both as a whole process and less start.

## sky130_fd_sc_hd__tt_025C_1v80.lib

The file holds 12.8 MB and 428 cells, and every reader counted the same cells in every run.

| reader | wall s | user s | peak MB | less start s |
|---|---|---|---|---|
| ours (`read_tree`) | 1.44 | 1.19 | 256.8 | 1.41 |
| OpenSTA (`read_liberty`) | 0.54 | 0.51 | 51.2 | 0.49 |
| liberty-parser (`parse_liberty`) | 11.13 | 11.90 | 140.2 | 10.34 |

## sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib

The file holds 67.9 MB and 428 cells, and every reader counted the same cells in every run.

| reader | wall s | user s | peak MB | less start s |
|---|---|---|---|---|
| ours (`read_tree`) | 8.58 | 7.18 | 1162.8 | 8.55 |
| OpenSTA (`read_liberty`) | 2.03 | 1.96 | 52.2 | 1.98 |
| liberty-parser (`parse_liberty`) | 50.43 | 50.75 | 384.6 | 49.64 |

## Start alone

Our start is tclsh with the suture package loaded, OpenSTA's is sta with an empty script, and liberty-parser's is Python importing liberty.parser.

| reader | wall s | user s | peak MB |
|---|---|---|---|
| ours | 0.03 | 0.02 | 6.1 |
| OpenSTA | 0.05 | 0.03 | 32.8 |
| liberty-parser | 0.79 | 1.64 | 71.8 |

## Ratios

Each ratio is our wall time over the other reader's, so a figure under 1 means that ours is faster.

| file | measure | ours / OpenSTA | ours / liberty-parser |
|---|---|---|---|
| tt | whole process | 2.67 | 0.13 |
| tt | less start | 2.88 | 0.14 |
| ccsnoise | whole process | 4.23 | 0.17 |
| ccsnoise | less start | 4.32 | 0.17 |

## Goals

| goal | file | whole process | less start |
|---|---|---|---|
| ours at most 2 times OpenSTA | tt | 2.67, missed | 2.88, missed |
| ours at most 2 times OpenSTA | ccsnoise | 4.23, missed | 4.32, missed |
| ours at most a fifth of liberty-parser | tt | 0.13, met | 0.14, met |
| ours at most a fifth of liberty-parser | ccsnoise | 0.17, met | 0.17, met |

## Run

- `make bench-read` runs bench/read.tcl. The figures above come from its run of 2026-12-20 07:50 UTC, whose 27 runs took 230 s in all.
- The machine has 8 cores (Intel(R) Xeon(R) Processor @ 2.00GHz) and 23.5 GiB of memory. The one-minute load average was 0.37 before the first run and 1.01 after the last.
- The tools were tclsh 8.6.16, OpenSTA 3.1.0, and Python 3.11.7 with liberty-parser 0.0.29.
- The kit files are read once before the first run, so every reader finds them in the page cache. The time less start is the median wall time of the read less the median wall time of the start alone.
