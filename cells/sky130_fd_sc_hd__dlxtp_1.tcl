define_cell sky130_fd_sc_hd__dlxtp_1 -footprint sky130_fd_sc_hd__dlxtp \
    -ports {D GATE VGND VNB VPB VPWR Q}

define_pg_pin VGND primary_ground
define_pg_pin VNB pwell
define_pg_pin VPB nwell
define_pg_pin VPWR primary_power

# The last load of the delay grid is the kit's max_capacitance for this drive.
define_pin D -direction input
define_pin GATE -direction input -clock true
define_pin Q -direction output -function IQ -max_load 160.227f

# Transparent while GATE is high.
define_latch IQ IQ_N -enable GATE -data_in D

# ARCS
define_arc gate_q -kind delay -type rising_edge -related GATE -pin Q -data D -sense non_unate
define_arc d_q -kind delay -type combinational -related D -pin Q -sense positive_unate -side {GATE 1}
define_arc setup_falling_D -kind constraint -type setup_falling -related GATE -pin D -output Q \
    -criterion latch
define_arc hold_falling_D -kind constraint -type hold_falling -related GATE -pin D -output Q \
    -criterion latch
define_arc pin_capacitance -kind capacitance -pins {D GATE} -side {D 0 GATE 0}
