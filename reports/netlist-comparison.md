# Netlist comparison for sky130_fd_sc_hd__dfxtp_1

We characterise the kit's layout as Magic extracts it, with capacitance only, and keep the kit's plain SPICE netlist as a second view. This note compares the CLK to Q tables of both views with the kit's own tt tables.

## Method

- We run the clk_q delay deck (decks/delay.sp) over the full 7 by 7 grid of clock slew and load at tt, 25 C and 1.80 V, once per netlist.
- The plain view is the subckt sky130_fd_sc_hd__dfxtp_1, copied at run time from the kit's sky130_fd_sc_hd.spice. The extracted view is build/netlist/sky130_fd_sc_hd__dfxtp_1.spice from `bin/suture extract sky130_fd_sc_hd__dfxtp_1`.
- At each of the 49 points the error is our value minus the kit's, over the kit's, in percent. The kit tables are those of sky130_fd_sc_hd__tt_025C_1v80.lib, whose grid is ours point for point.

## Results

| netlist | table | median | range |
|---|---|---|---|
| plain | cell_rise | -28.4% | -45.2% to +4.1% |
| plain | cell_fall | -37.8% | -49.6% to -16.6% |
| plain | rise_transition | +5.4% | -36.4% to +14.4% |
| plain | fall_transition | -15.1% | -36.4% to -4.6% |
| extracted | cell_rise | +1.9% | -5.5% to +12.1% |
| extracted | cell_fall | +3.8% | -2.1% to +8.3% |
| extracted | rise_transition | +14.6% | +10.8% to +15.7% |
| extracted | fall_transition | -1.3% | -5.6% to +8.3% |

The median error of the fall delay is -37.8% from the plain netlist and +3.8% from the extracted layout. Of the extracted view, rise_transition (+14.6%) has a median beyond the 10% that signoff allows against the kit.

The plain netlist gives its transistors no `ad`, `as`, `pd` or `ps`, so ngspice sees no junction capacitance on the internal nodes or on Q, and it has no wiring capacitance either. The extracted layout carries both, which is why we deliver the library from it.

## Run

Made by `make compare` on 2026-12-19. The plain run is build/compare/tt/sky130_fd_sc_hd__dfxtp_1/plain/clk_q/result.tcl, and the extracted figures come from build/char/tt/sky130_fd_sc_hd__dfxtp_1/clk_q/result.tcl.
