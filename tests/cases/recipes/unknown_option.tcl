define_cell suture_bad_pin -ports {A Y}
define_pin A -direction input -slope 3
