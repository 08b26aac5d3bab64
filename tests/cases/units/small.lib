library ("small_units") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_leakage_power_density : 0.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_derate_from_library : 1.0000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    wire_load ("Small") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        area : 0;
        slope : 8.3631;
        fanout_length (1, 23.2746);
    }
    input_voltage ("GENERAL") {
        vil : 0.3900000000;
        vih : 1.4100000000;
        vimin : -0.0975000000;
        vimax : 1.8975000000;
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("power_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("ccsn_dc") {
        variable_1 : "input_voltage";
        variable_2 : "output_voltage";
    }
    lu_table_template ("ccsn_ovrf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.0100000000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values ("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    cell ("small_inv_1") {
        area : 3.7536000000;
        cell_footprint : "inv";
        cell_leakage_power : 0.0123456789;
        leakage_power () {
            value : 0.0017945000;
            when : "A";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023520000;
            rise_capacitance : 0.0024350000;
            fall_capacitance : 0.0022690000;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1400000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1400000000");
                    values ("0.00000000001, 0.9350652000", \
                        "0.7767930000, 1.6200000000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1400000000");
                    values ("-0.0032019000, -0.0031488000", \
                        "0.0038935000, 0.0039232000");
                }
            }
            ccsn_first_stage () {
                is_needed : "true";
                miller_cap_rise : 0.0005230320;
                dc_current ("ccsn_dc") {
                    index_1 ("-1.8000000000, 0.9000000000");
                    index_2 ("-1.8000000000, 0.9000000000");
                    values ("1.2500000000, 0.0010000000", \
                        "0.6116490000, -0.0553094000");
                }
                output_voltage_rise () {
                    vector ("ccsn_ovrf") {
                        index_1 ("0.0100000000");
                        index_2 ("0.0010000000");
                        index_3 ("0.1087483000, 0.1567378000");
                        values ("0.1800000000, 1.6200000000");
                    }
                }
            }
        }
    }
}
