library ("suture_sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("constraint_template_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_template_4x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1203, 0.1203, 0.2893", \
                        "0.1203, 0.1203, 0.1812", \
                        "-0.0527, 0.0519, 0.1287");
                }
                fall_constraint ("constraint_template_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1058, 0.3150, 0.6010", \
                        "-0.0158, 0.1874, 0.4700", \
                        "-0.1166, 0.0835, 0.3616");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.02, 0.4, 1.6");
                    values ("-0.0265, -0.1376, -0.2035", \
                        "0.0375, -0.0645, -0.1311", \
                        "0.0698, -0.0301, -0.0971");
                }
                fall_constraint ("constraint_template_4x3") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0256, -0.2131, -0.4330", \
                        "0.0312, -0.1702, -0.4011", \
                        "0.0848, -0.1069, -0.3481", \
                        "0.1729, -0.0163, -0.2621");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("constraint_template_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.3, 0.4, 0.5", \
                        "0.31, 0.41, 0.51", \
                        "0.32, 0.42, 0.52");
                }
            }
        }
    }
}
