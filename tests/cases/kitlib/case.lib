/* Made-up numbers for the kitlib tests, in the layout of the kit's Liberty files. */
library ("kitlib_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("case_xor2") {
        area : 10.0;
        cell_leakage_power : 0.5000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            internal_power () {
                fall_power ("power_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.007, 0.009, 0.0165", "0.0075, 0.0095, 0.017", "0.0085, 0.0105, 0.018");
                }
                rise_power ("power_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.012, 0.016, 0.031", "0.013, 0.017, 0.032", "0.015, 0.019, 0.034");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.009, 0.011, 0.0185", "0.0095, 0.0115, 0.019", "0.0105, 0.0125, 0.02");
                }
                rise_power ("power_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.014, 0.018, 0.033", "0.015, 0.019, 0.034", "0.017, 0.021, 0.036");
                }
                related_pin : "B";
            }
            timing () {
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.04, 0.07, 0.15", "0.05, 0.085, 0.17", "0.07, 0.11, 0.21");
                }
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.05, 0.08, 0.2", "0.06, 0.095, 0.22", "0.08, 0.12, 0.26");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.014, 0.026, 0.071", "0.017, 0.029, 0.074", "0.023, 0.035, 0.08");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.021, 0.041, 0.116", "0.025, 0.045, 0.12", "0.033, 0.053, 0.128");
                }
                related_pin : "A";
            }
            timing () {
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.06, 0.1, 0.25", \
                        "0.07, 0.115, 0.27", \
                        "0.09, 0.14, 0.3");
                }
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.045, 0.075, 0.18", "0.055, 0.09, 0.2", "0.075, 0.115, 0.24");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.019, 0.035, 0.095", "0.024, 0.04, 0.1", "0.034, 0.05, 0.11");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.0195, 0.0375, 0.105", "0.0235, 0.0415, 0.109", "0.0315, 0.0495, 0.117");
                }
                related_pin : "B";
            }
        }
    }
    cell ("case_inv") {
        area : 10.0;
        cell_leakage_power : 0.2500000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.00315, 0.00335, 0.0041", "0.00355, 0.00375, 0.0045", "0.00505, 0.00525, 0.006");
                }
                rise_power ("power_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.0043, 0.0047, 0.0062", "0.0051, 0.0055, 0.007", "0.0081, 0.0085, 0.01");
                }
                related_pin : "A";
            }
            timing () {
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.019, 0.035, 0.095", "0.039, 0.055, 0.115", "0.114, 0.13, 0.19");
                }
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.029, 0.053, 0.143", "0.061, 0.085, 0.175", "0.181, 0.205, 0.295");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.025, 0.049, 0.139", "0.041, 0.065, 0.155", "0.101, 0.125, 0.215");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.033, 0.065, 0.185", "0.053, 0.085, 0.205", "0.128, 0.16, 0.28");
                }
                related_pin : "A";
            }
        }
    }
}
