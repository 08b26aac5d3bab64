library ("nokit_expression") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    voltage_map (VDD, 1.8);
    voltage_map (VSS, 0);
    input_voltage (CMOS) {
        vil : 0.3 * VDD;
        vih : 0.7 * VDD;
        vimin : -0.3;
        vimax : VDD + 0.3;
    }
    output_voltage (CMOS_OUT) {
        vol : 0.1 * (VDD - VSS);
        voh : VDD -0.1;
        vomin : -0.3;
        vomax : VDD + 0.3;
    }
}
