define_cell sky130_fd_sc_hd__dfrtp_4 -footprint sky130_fd_sc_hd__dfrtp \
    -ports {CLK D RESET_B VGND VNB VPB VPWR Q}

define_pg_pin VGND primary_ground
define_pg_pin VNB pwell
define_pg_pin VPB nwell
define_pg_pin VPWR primary_power

# The last load of the delay grid is the kit's max_capacitance for this drive.
define_pin CLK -direction input -clock true
define_pin D -direction input
define_pin RESET_B -direction input
define_pin Q -direction output -function IQ -max_load 551.157f

define_ff IQ IQ_N -clocked_on CLK -next_state D -clear !RESET_B

# ARCS
define_arc clk_q -kind delay -type rising_edge -related CLK -pin Q -data D -sense non_unate \
    -side {RESET_B 1}
# Q is loaded high by a CLK pulse, and RESET_B falls with CLK low or high; the tables are the slower.
define_arc reset_q -kind delay -type clear -related RESET_B -pin Q -sense positive_unate \
    -side {D 1} -cases {{CLK 0} {CLK 1}}
define_arc setup_rising_D -kind constraint -type setup_rising -related CLK -pin D -output Q \
    -criterion pushout -side {RESET_B 1}
define_arc hold_rising_D -kind constraint -type hold_rising -related CLK -pin D -output Q \
    -criterion pushout -side {RESET_B 1}
define_arc pin_capacitance -kind capacitance -pins {CLK D RESET_B} -side {CLK 0 D 0 RESET_B 0}
