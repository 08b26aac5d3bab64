define_cell suture_latch -ports {D GATE VGND VNB VPB VPWR Q}
define_pin D -direction input
define_pin GATE -direction input -clock true
define_pin Q -direction output -function IQ -max_load 10f
define_latch IQ IQ_N -enable GATE -data_in D
define_arc d_q -kind delay -type combinational -related D -pin Q -sense positive_unate -side {GATE 1}
