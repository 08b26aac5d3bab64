# Clock gate timing cases

The design is a flop whose Q drives GATE of a dlclkp_1, with CLK on the clock port and GCLK clocking a second flop. sta/clock_gate.tcl reads it and reports the max and min paths to GATE, and tests/clock_gate.test compares their margins with the GATE tables of the library read.

| file | what it holds |
|---|---|
| clock_gate.v | top module `clock_gate` with ports clk, d and q, instances enable_reg, gate and data_reg |
| clock_gate.sdc | a 5 ns clock on clk with a 0.1 ns transition, input and output delays on d and q |
| clock_gate_garbled.sdc | a `get_ports` bracket left open, so read_sdc must fail |

The netlist uses dfxtp_1 and dlclkp_1 only, and the input transition is set directly rather than by a driving cell, so a library of our own two cells is enough to time it.

OpenSTA gives a setup or hold check the endpoint text "clock gating-check end-point" when the cell carries `clock_gating_integrated_cell`. The margin still comes from the setup_rising and hold_rising tables of GATE and is printed as "library setup time" and "library hold time". `set_clock_gating_check` does not change these checks, and a dlclkp_1 without the GATE tables gives no path to GATE at all.
