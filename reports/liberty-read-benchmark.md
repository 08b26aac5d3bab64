# Liberty reading benchmark

We time our reader `::suture::liberty::read_tree` against OpenSTA's `read_liberty` and liberty-parser's `parse_liberty` on two files of the sky130_fd_sc_hd kit, the tt file and the ss ccsnoise file, and on a copy of the tt file with a licence comment in front of it. Every reader runs in a process of its own under GNU time, which gives the wall time, the user time and the peak resident memory. The start of each tool is timed alone in the same way (the interpreter with its package loaded and no file read), so every reader has a time for the whole process and a time less its start. Every figure is the median of its own values, and the runs go one at a time in a fixed order. There are 3 values a figure, and 15 for ours and OpenSTA on the tt file and its licence copy, because the licence goal below compares two ratios within a narrow band.

The licence copy is written to build/bench-read at the start of each run and is never committed. Its comment is the Apache licence header, whose quotes ("AS IS") once sent the whole file to our slower line reader. Our ratio to OpenSTA's time on the copy must be within 10% of the ratio on the plain tt file.

On sky130_fd_sc_hd__tt_025C_1v80.lib our reader takes 1.29 s less start, against 0.51 s for OpenSTA and 6.79 s for liberty-parser, which is 2.53 times OpenSTA's time and 0.19 times liberty-parser's.
On sky130_fd_sc_hd__tt_025C_1v80_licence.lib our reader takes 1.41 s less start, against 0.55 s for OpenSTA and 6.90 s for liberty-parser, which is 2.56 times OpenSTA's time and 0.20 times liberty-parser's.
On sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib our reader takes 5.32 s less start, against 1.74 s for OpenSTA and 34.73 s for liberty-parser, which is 3.06 times OpenSTA's time and 0.15 times liberty-parser's.

- The goal of at most 2 times OpenSTA's time is missed on every file, both as a whole process and less start.
- The goal of at most a fifth of liberty-parser's time is met on the tt file as a whole process and the tt file less start and the tt with licence file as a whole process and the ccsnoise file as a whole process and the ccsnoise file less start, and missed on the tt with licence file less start.
- On the licence copy our ratio to OpenSTA's time is 1.02 times the plain tt file's as a whole process and 1.01 times less start, so the goal of at most 10% apart is met as a whole process and met less start.

## sky130_fd_sc_hd__tt_025C_1v80.lib

The file holds 12.8 MB and 428 cells, and every reader counted the same cells in every run.

| reader | wall s | user s | peak MB | less start s |
|---|---|---|---|---|
| ours (`read_tree`) | 1.35 | 1.09 | 257.2 | 1.29 |
| OpenSTA (`read_liberty`) | 0.57 | 0.54 | 51.4 | 0.51 |
| liberty-parser (`parse_liberty`) | 7.53 | 7.94 | 139.9 | 6.79 |

## sky130_fd_sc_hd__tt_025C_1v80_licence.lib

The file holds 12.8 MB and 428 cells, and every reader counted the same cells in every run.

| reader | wall s | user s | peak MB | less start s |
|---|---|---|---|---|
| ours (`read_tree`) | 1.47 | 1.22 | 257.4 | 1.41 |
| OpenSTA (`read_liberty`) | 0.61 | 0.56 | 51.5 | 0.55 |
| liberty-parser (`parse_liberty`) | 7.64 | 7.98 | 139.8 | 6.90 |

## sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib

The file holds 67.9 MB and 428 cells, and every reader counted the same cells in every run.

| reader | wall s | user s | peak MB | less start s |
|---|---|---|---|---|
| ours (`read_tree`) | 5.38 | 4.23 | 1162.9 | 5.32 |
| OpenSTA (`read_liberty`) | 1.80 | 1.74 | 52.2 | 1.74 |
| liberty-parser (`parse_liberty`) | 35.47 | 35.52 | 384.4 | 34.73 |

## Start alone

Our start is tclsh with the suture package loaded, OpenSTA's is sta with an empty script, and liberty-parser's is Python importing liberty.parser.

| reader | wall s | user s | peak MB |
|---|---|---|---|
| ours | 0.06 | 0.05 | 6.2 |
| OpenSTA | 0.06 | 0.03 | 32.9 |
| liberty-parser | 0.74 | 1.17 | 71.3 |

## Ratios

Each ratio is our wall time over the other reader's, so a figure under 1 means that ours is faster.

| file | measure | ours / OpenSTA | ours / liberty-parser |
|---|---|---|---|
| tt | whole process | 2.37 | 0.18 |
| tt | less start | 2.53 | 0.19 |
| tt with licence | whole process | 2.41 | 0.19 |
| tt with licence | less start | 2.56 | 0.20 |
| ccsnoise | whole process | 2.99 | 0.15 |
| ccsnoise | less start | 3.06 | 0.15 |

## Goals

| goal | file | whole process | less start |
|---|---|---|---|
| ours at most 2 times OpenSTA | tt | 2.37, missed | 2.53, missed |
| ours at most 2 times OpenSTA | tt with licence | 2.41, missed | 2.56, missed |
| ours at most 2 times OpenSTA | ccsnoise | 2.99, missed | 3.06, missed |
| ours at most a fifth of liberty-parser | tt | 0.18, met | 0.19, met |
| ours at most a fifth of liberty-parser | tt with licence | 0.19, met | 0.20, missed |
| ours at most a fifth of liberty-parser | ccsnoise | 0.15, met | 0.15, met |
| ours / OpenSTA on the licence copy within 10% of the plain tt file's | tt with licence | 1.02, met | 1.01, met |

## Run

- `make bench-read` runs bench/read.tcl. The figures above come from its run of 2026-12-20 23:22 UTC, whose 84 runs took 239 s in all.
- The machine has 8 cores (AMD EPYC), of which the run could use 6, and 23.5 GiB of memory. The one-minute load average was 1.07 before the first run and 1.00 after the last.
- The tools were tclsh 8.6.16, OpenSTA 3.1.0, and Python 3.11.7 with liberty-parser 0.0.29.
- The kit files and the licence copy are read once before the first run, so every reader finds them in the page cache. The time less start is the median wall time of the read less the median wall time of the start alone.
