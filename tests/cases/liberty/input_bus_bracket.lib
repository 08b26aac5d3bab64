library ("nokit_bus") {
    cell ("nokit_register_8") {
        bus (D) {
            bus_type : bus8;
            direction : input;
            pin (D[7:0) {
                max_transition : 1.5;
            }
        }
    }
}
