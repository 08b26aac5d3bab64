define_cell suture_pass_fail_flop -ports {CLK D VGND VNB VPB VPWR Q}
define_pin CLK -direction input -clock true
define_pin D -direction input
define_pin Q -direction output -function IQ -max_load 10f
define_arc setup_rising_D -kind constraint -type setup_rising -related CLK -pin D -output Q \
    -criterion pass_fail
