library (output_tt_025C_1v80) {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    cell (inv_1) {
        area : 3.7536000000;
    }
    cell ("NAME") {
        area : 3.7536000000;
    }
}
