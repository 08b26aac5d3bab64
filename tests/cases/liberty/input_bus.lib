library ("nokit_bus") {
    delay_model : "table_lookup";
    type (bus8) {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
        downto : true;
    }
    cell ("nokit_register_8") {
        area : 120.5;
        bus (D) {
            bus_type : bus8;
            direction : input;
            capacitance : 0.0021;
            pin (D[7:0]) {
                max_transition : 1.5;
            }
            pin (D[3]) {
                capacitance : 0.0025;
            }
        }
        pin (CLK) {
            clock : true;
            direction : input;
        }
        bundle (Q) {
            members (Q0, Q1);
            direction : output;
            pin (Q0) {
                max_capacitance : 0.2;
            }
            pin (Q1) {
                direction : inout;
            }
        }
    }
}
