library ("kit_tables_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "ff");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("10, 500");
        index_2("10, 500");
    }

    cell ("case_dff") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    values("50.0, 160.0", \
                        "-18.0, 84.0");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("20, 400");
                    index_2("20, 400");
                    values("100.0, 320.0", "-11.0, 200.0");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                /* rows at 10 ps and 100 ps */
                cell_fall ("del_1_2_3") {
                    index_1("10, 100");
                    index_2("0.5, 5, 50");
                    values("265.0, 270.0, 280.0", \
                        "270.0, 275.0, 286.0");
                }
                cell_rise ("del_1_2_3") {
                    index_1("10, 100");
                    index_2("0.5, 5, 50");
                    values("269.0, 276.0, 291.0", \
                        "274.0, 281.0, 296.0");
                }
            }
        }
    }

    cell ("case_garbled_number") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("del_1_2_3") {
                    index_1("10, 100");
                    index_2("0.5, 5, 50");
                    values("265.0, 270.0, 280.0", \
                        "270.0, 27O.0, 286.0");
                }
            }
        }
    }

    cell ("case_garbled_row") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("del_1_2_3") {
                    index_1("10, 100");
                    index_2("0.5, 5, 50");
                    values("265.0, 270.0, 280.0", \
                        "270.0, 275.0");
                }
            }
        }
    }

    cell ("case_garbled_template") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("del_9_9_9") {
                    values("265.0");
                }
            }
        }
    }
}
