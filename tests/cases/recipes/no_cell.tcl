define_pin A -direction input
