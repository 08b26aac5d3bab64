define_cell suture_capacitor_10f -footprint suture_capacitor_10f -ports {A VGND VPWR}

define_pg_pin VGND primary_ground
define_pg_pin VPWR primary_power

define_pin A -direction input

# ARCS
define_arc pin_capacitance -kind capacitance -pins {A} -side {A 0}
