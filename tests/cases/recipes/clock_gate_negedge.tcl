define_cell suture_gate -ports {CLK GATE VGND VNB VPB VPWR GCLK}
define_pin CLK -direction input -clock true
define_pin GATE -direction input
define_pin GCLK -direction output -max_load 10f
define_clock_gate -clock CLK -enable GATE -output GCLK -state M0 -type latch_negedge
