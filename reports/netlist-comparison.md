# Netlist comparison for sky130_fd_sc_hd__dfxtp_1

We characterise the kit's layout as Magic extracts it, with capacitance only, and give every device the sa, sb and sd of the cell's subcircuit in the kit's CDL. Two more views are kept for comparison: the same extraction without the stress values, and the kit's plain SPICE netlist. This note compares the CLK to Q tables of the three views with the kit's own tt tables.

## Method

- We run the clk_q delay deck (decks/delay.sp) over the full 7 by 7 grid of clock slew and load at tt, 25 C and 1.80 V, once per view, all three in one run of `make compare`.
- Plain: build/compare/netlist/plain/sky130_fd_sc_hd__dfxtp_1.spice, the subckt copied from the kit's sky130_fd_sc_hd.spice by `bin/suture plain_netlist`.
- Extracted without stress: build/compare/netlist/nostress/sky130_fd_sc_hd__dfxtp_1.spice, from `bin/suture extract sky130_fd_sc_hd__dfxtp_1 -stress none`.
- Extracted with stress: build/netlist/sky130_fd_sc_hd__dfxtp_1.spice, the delivered netlist, from `bin/suture extract sky130_fd_sc_hd__dfxtp_1`.
- At each of the 49 points the error is our value minus the kit's, over the kit's, in percent. The kit tables are those of sky130_fd_sc_hd__tt_025C_1v80.lib, whose grid is ours point for point.

## Results

| netlist | table | median | range |
|---|---|---|---|
| plain | cell_rise | -28.4% | -45.2% to +4.1% |
| plain | cell_fall | -37.8% | -49.6% to -16.6% |
| plain | rise_transition | +5.4% | -36.4% to +14.4% |
| plain | fall_transition | -15.1% | -36.4% to -4.6% |
| extracted without stress | cell_rise | +1.9% | -5.5% to +12.1% |
| extracted without stress | cell_fall | +3.8% | -2.1% to +8.3% |
| extracted without stress | rise_transition | +14.6% | +10.8% to +15.7% |
| extracted without stress | fall_transition | -1.3% | -5.6% to +8.3% |
| extracted with stress | cell_rise | -1.0% | -2.2% to +0.9% |
| extracted with stress | cell_fall | +3.4% | +2.6% to +5.2% |
| extracted with stress | rise_transition | +1.1% | -0.1% to +4.1% |
| extracted with stress | fall_transition | +1.5% | +0.3% to +4.7% |

The median error of the fall delay is -37.8% from the plain netlist and +3.4% from the extracted layout with stress. The stress values move the median rise_transition error from +14.6% to +1.1%.

Of the extracted view without stress, rise_transition (+14.6%) has a median beyond the 10% that signoff allows against the kit. All four medians of the extracted view with stress are within the 10% that signoff allows against the kit.

The plain netlist gives its transistors no `ad`, `as`, `pd` or `ps`, so ngspice sees no junction capacitance on the internal nodes or on Q, and it has no wiring capacitance either. The extracted layout carries both. Magic writes no `sa` or `sb`, and the BSIM4 stress terms of the hvt pfet and nfet models act only when they are given, so without them the pull-up is weaker and the pull-down stronger than in the kit's own characterisation. The delivered view is the extraction with the CDL's stress values.

## Run

Made by `make compare` on 2026-12-20 at 12:33 UTC, one run of the three views:

| view | netlist | result |
|---|---|---|
| plain | build/compare/netlist/plain/sky130_fd_sc_hd__dfxtp_1.spice | build/compare/tt/sky130_fd_sc_hd__dfxtp_1/plain/clk_q/result.tcl |
| extracted without stress | build/compare/netlist/nostress/sky130_fd_sc_hd__dfxtp_1.spice | build/compare/tt/sky130_fd_sc_hd__dfxtp_1/nostress/clk_q/result.tcl |
| extracted with stress | build/netlist/sky130_fd_sc_hd__dfxtp_1.spice | build/compare/tt/sky130_fd_sc_hd__dfxtp_1/extracted/clk_q/result.tcl |
