define_cell suture_behaviour_dff -footprint suture_behaviour_dff \
    -ports {CLK D VGND VNB VPB VPWR Q}

define_pg_pin VGND primary_ground
define_pg_pin VNB pwell
define_pg_pin VPB nwell
define_pg_pin VPWR primary_power

define_pin CLK -direction input -clock true
define_pin D -direction input
define_pin Q -direction output -function IQ -max_load 10f

define_ff IQ IQ_N -clocked_on CLK -next_state D

# ARCS
define_arc setup_rising_D -kind constraint -type setup_rising -related CLK -pin D -output Q \
    -criterion pushout
define_arc clk_q -kind delay -type rising_edge -related CLK -pin Q -data D -sense non_unate
