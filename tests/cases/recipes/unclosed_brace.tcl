define_cell suture_unclosed -ports {A VGND VPWR Y}
define_pg_pin VGND primary_ground
define_pg_pin VPWR primary_power
define_pin A -direction input
define_arc pin_capacitance -kind capacitance -pins {A -side {A 0}
define_pin Y -direction output -function A
