# Mapping onto our cells

We map synth/sequential.v, which holds an 8-bit counter with count enable and asynchronous reset, a register without reset, a register with load enable and a transparent latch. Yosys maps its flops and latch with dfflibmap onto our delivered library and its logic with abc onto the kit's tt library, and OpenSTA times the netlist. This note comes from the run of `make mapping-report` of 2026-12-20 22:22 UTC (Yosys 0.69+post, OpenSTA 3.1.0).

## Cells

All 20 flops and latches of the design are placed on cells of ours, and no internal cell is left.

| cell | library | count |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | ours | 8 |
| sky130_fd_sc_hd__dfxtp_1 | ours | 4 |
| sky130_fd_sc_hd__dlxtp_1 | ours | 4 |
| sky130_fd_sc_hd__edfxtp_1 | ours | 4 |
| sky130_fd_sc_hd__a31oi_1 | kit | 1 |
| sky130_fd_sc_hd__and4_1 | kit | 1 |
| sky130_fd_sc_hd__clkinv_1 | kit | 5 |
| sky130_fd_sc_hd__nand2_1 | kit | 2 |
| sky130_fd_sc_hd__nand3_1 | kit | 1 |
| sky130_fd_sc_hd__nand4_1 | kit | 1 |
| sky130_fd_sc_hd__nor2_1 | kit | 2 |
| sky130_fd_sc_hd__xnor2_1 | kit | 4 |
| sky130_fd_sc_hd__xor2_1 | kit | 3 |

## Slack

OpenSTA times the same netlist with the constraints of sta/mapped.sdc (5 ns clock) and each library in turn. Our two views are read beside the kit's tt library less our cells, and every flop and latch must link to our file. The register checks are those on flop and latch data pins, counted by kind.

| library | worst setup slack (ns) | worst hold slack (ns) | register checks, max | register checks, min |
|---|---|---|---|---|
| delivered library | 2.451 | 0.355 | none | none |
| refined view | 1.992 | 0.239 | 4 latch setup, 20 setup | 24 hold |
| kit tt library | 1.993 | 0.233 | 4 latch setup, 8 recovery, 20 setup | 24 hold, 8 removal |

The delivered library carries no setup or hold table, because a table that misses its refinement bound is left out of it, so OpenSTA makes no setup or hold check on a register with it. Its worst slacks come from the paths to the output ports alone.

The kit tt library also makes 8 recovery and 8 removal checks, which our views do not. Recovery and removal of RESET_B are not characterised in this release.
