library (output_tt_025C_1v80) {
    comment : "café µA";
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (inv_1) {
        area : 3.7536000000;
        pin (A) {
            direction : "input";
            capacitance : 0.0023;
        }
        pin (Y) {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.021, 0.95", \
                        "0.061, 1.02");
                }
            }
        }
    }
    cell (buf_1) {
        area : 3.7536000000;
        pin (A) {
            direction : "input";
            capacitance : 0.0017;
        }
        pin (X) {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.052, 0.98", \
                        "0.094, 1.06");
                }
            }
        }
    }
}
