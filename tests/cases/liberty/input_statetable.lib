library ("nokit_statetable") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("tran_2") {
        variable_1 : "input_net_transition";
        index_1 ("0.1, \
            0.2");
    }
    cell ("nokit_dlclkp_1") {
        area : 17.5168;
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, \
                     L H : - : H, \
                     H - : - : N";
        }
        pin ("CLK") {
            clock : "true";
            clock_gate_clock_pin : "true";
            direction : "input";
        }
        pin ("GATE") {
            clock_gate_enable_pin : "true";
            direction : "input";
        }
        pin ("GCLK") {
            clock_gate_out_pin : "true";
            direction : "output";
            state_function : "(CLK*M0)";
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
    }
}
