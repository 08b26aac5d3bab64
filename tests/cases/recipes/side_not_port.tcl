define_cell suture_enable_flop -ports {CLK D DE VGND VNB VPB VPWR Q}
define_pin CLK -direction input -clock true
define_pin D -direction input
define_pin DE -direction input
define_pin Q -direction output -function IQ -max_load 10f
define_ff IQ IQ_N -clocked_on CLK -next_state "(D&DE) | (IQ&!DE)"
define_arc setup_rising_D -kind constraint -type setup_rising -related CLK -pin D -output Q \
    -criterion pushout -side {DE 1 SCE 0}
