library ("header_garbled_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit = "1ns";
    voltage_unit : "1V";
}
