define_cell suture_latch -ports {D GATE VGND VNB VPB VPWR Q}
define_pin D -direction input
define_pin GATE -direction input -clock true
define_pin Q -direction output -function IQ -max_load 10f
define_latch IQ IQ_N -enable GATE -data_in D
define_arc gate_q -kind delay -type rising_edge -related GATE -pin Q -sense non_unate
