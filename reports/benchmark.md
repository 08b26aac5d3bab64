# Benchmark of the constraint deck

We measure two figures of the budget table, the memory of DR13 and the transient time of DR9 in doc/design_review.rst, on the dfxtp_1 setup rise deck at tt. `make bench` runs bench/run.tcl, and the figures below come from its run of 2026-12-20 12:32 UTC on a machine with 8 cores and a one-minute load average of 1.00 at the end of the run.

## Results

| figure | deck | measured | budget |
|---|---|---|---|
| peak memory of one ngspice job | 100 offsets at (10 ps, 10 ps) in sweep mode, with the settling run | 81.0 MB | under 1 GB (DR13) |
| wall time of one four-edge transient | (1.5 ns, 1.5 ns), half period 9.82 ns, 81.1 ns of transient | 0.94 s | 0.3 to 0.9 s in the budget table (DR9) |

The transient at the largest slews is 81.1 ns long against the 27 ns that DR9 assumed, because its half period holds a 2.5 ns clock ramp, two data ramps and the settling margin. It runs at 11.7 ms per ns of transient against the 33.6 ms per ns of the budget basis.

## Method

- Peak memory is the maximum resident set size that GNU time reports for the ngspice process of the whole job.
- The transient time is the wall time of a sweep deck of eleven offsets less that of a deck of one offset at the same point, divided by ten. The model load and the settling run cancel in the difference.
- The half period is the one the deck chose from its settling run, and the transient runs to the fifth active edge, eight half periods after the first.
- The memory deck took 48.3 s for 100 transients, the one-offset deck 12.5 s and the eleven-offset deck 22.0 s.
