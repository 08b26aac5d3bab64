define_cell sky130_fd_sc_hd__dlclkp_1 -footprint sky130_fd_sc_hd__dlclkp \
    -ports {CLK GATE VGND VNB VPB VPWR GCLK}

define_pg_pin VGND primary_ground
define_pg_pin VNB pwell
define_pg_pin VPB nwell
define_pg_pin VPWR primary_power

# The last load of the delay grid is the kit's max_capacitance for this drive.
define_pin CLK -direction input -clock true
define_pin GATE -direction input
define_pin GCLK -direction output -max_load 152.903f

# GCLK = CLK & M0, M0 a latch of GATE that is transparent while CLK is low.
define_clock_gate -clock CLK -enable GATE -output GCLK -state M0 -type latch_posedge

# ARCS
define_arc clk_gclk -kind delay -type combinational -related CLK -pin GCLK -sense positive_unate \
    -side {GATE 1}
# GATE rising before CLK and falling after it must let the pulse through whole; GATE falling
# before CLK and rising after it must keep GCLK low.
define_arc setup_rising_GATE -kind constraint -type setup_rising -related CLK -pin GATE -output GCLK \
    -criterion {rise gated_clock fall held}
define_arc hold_rising_GATE -kind constraint -type hold_rising -related CLK -pin GATE -output GCLK \
    -criterion {rise held fall gated_clock}
define_arc pin_capacitance -kind capacitance -pins {CLK GATE} -side {CLK 0 GATE 0}
