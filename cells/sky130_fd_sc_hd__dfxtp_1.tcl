define_cell sky130_fd_sc_hd__dfxtp_1 -footprint sky130_fd_sc_hd__dfxtp \
    -ports {CLK D VGND VNB VPB VPWR Q}

define_pg_pin VGND primary_ground
define_pg_pin VNB pwell
define_pg_pin VPB nwell
define_pg_pin VPWR primary_power

# The last load of the delay grid is the kit's max_capacitance for this drive, so that our
# grid and the kit's tables meet point for point in the comparison reports.
define_pin CLK -direction input -clock true
define_pin D -direction input
define_pin Q -direction output -function IQ -max_load 162.058f

define_ff IQ IQ_N -clocked_on CLK -next_state D

# ARCS
define_arc clk_q -kind delay -type rising_edge -related CLK -pin Q -data D -sense non_unate
define_arc setup_rising_D -kind constraint -type setup_rising -related CLK -pin D -output Q \
    -criterion pushout
define_arc hold_rising_D -kind constraint -type hold_rising -related CLK -pin D -output Q \
    -criterion pushout
define_arc pin_capacitance -kind capacitance -pins {CLK D} -side {CLK 0 D 0}
