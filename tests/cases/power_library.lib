/* ----------------------------------------------------------------------------
   power_library.lib : five cells with invented internal energy tables
   ---------------------------------------------------------------------------- */
library ("power_cases") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    power_lut_template ("energy_inv_4") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.07, 0.15");
        index_2 ("0.0022, 0.0035, 0.006");
    }
    power_lut_template ("energy_nand3_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0342, 0.0649, 0.123");
        index_2 ("0.00151, 0.00295, 0.00573");
    }
    power_lut_template ("energy_in_nand3_1") {
        variable_1 : "input_transition_time";
        index_1 ("0.0342, 0.0649, 0.123");
    }
    power_lut_template ("energy_mux2i_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0342, 0.0649, 0.123");
        index_2 ("0.00128, 0.00229, 0.0041");
    }
    power_lut_template ("energy_ebufn_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0342, 0.0649, 0.123");
        index_2 ("0.0025, 0.00612, 0.00956");
    }
    power_lut_template ("energy_buf_8") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0404, 0.0811, 0.163");
        index_2 ("0.0069, 0.0178, 0.046");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_inv_4") {
                    index_1 ("0.03, 0.07, 0.15");
                    index_2 ("0.0022, 0.0035, 0.006");
                    values ("0.0184, 0.0185, 0.0186", \
                            "0.0182, 0.0183, 0.0185", \
                            "0.0181, 0.0182, 0.0184");
                }
                fall_power ("energy_inv_4") {
                    index_1 ("0.03, 0.07, 0.15");
                    index_2 ("0.0022, 0.0035, 0.006");
                    values ("-0.0083, -0.0084, -0.0085", \
                            "-0.0086, -0.0087, -0.0088", \
                            "-0.0086, -0.0087, -0.0089");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("energy_in_nand3_1") {
                    index_1 ("0.0342, 0.0649, 0.123");
                    values ("-0.00081, -0.00080, -0.00079");
                }
                fall_power ("energy_in_nand3_1") {
                    index_1 ("0.0342, 0.0649, 0.123");
                    values ("0.00378, 0.00377, 0.00376");
                }
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                rise_power ("energy_in_nand3_1") {
                    values ("-0.00061, -0.00060, -0.00059");
                }
                fall_power ("energy_in_nand3_1") {
                    values ("0.00318, 0.00317, 0.00316");
                }
            }
        }
        pin ("C") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A&B)&C)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_nand3_1") {
                    values ("0.00549, 0.00551, 0.00553", \
                            "0.00545, 0.00547, 0.00549", \
                            "0.00543, 0.00545, 0.00547");
                }
                fall_power ("energy_nand3_1") {
                    values ("-0.00068, -0.00069, -0.00070", \
                            "-0.00071, -0.00072, -0.00073", \
                            "-0.00072, -0.00073, -0.00074");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_nand3_1") {
                    values ("0.00611, 0.00612, 0.00613", \
                            "0.00608, 0.00609, 0.00610", \
                            "0.00605, 0.00606, 0.00607");
                }
                fall_power ("energy_nand3_1") {
                    values ("-0.00031, -0.00032, -0.00033", \
                            "-0.00034, -0.00035, -0.00036", \
                            "-0.00035, -0.00036, -0.00037");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A0&!S) | (A1&S))";
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_mux2i_1") {
                    values ("0.0041, 0.0042, 0.0043", \
                            "0.0040, 0.0041, 0.0042", \
                            "0.0039, 0.0040, 0.0041");
                }
                fall_power ("energy_mux2i_1") {
                    values ("0.0011, 0.0012, 0.0013", \
                            "0.0012, 0.0013, 0.0014", \
                            "0.0013, 0.0014, 0.0015");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("energy_mux2i_1") {
                    values ("0.0057, 0.0056, 0.0055", \
                            "0.0056, 0.0055, 0.0054", \
                            "0.0055, 0.0054, 0.0053");
                }
                fall_power ("energy_mux2i_1") {
                    values ("0.0147, 0.0147, 0.0146", \
                            "0.0146, 0.0146, 0.0145", \
                            "0.0145, 0.0145, 0.0144");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("energy_mux2i_1") {
                    values ("0.0072, 0.0071, 0.0070", \
                            "0.0071, 0.0070, 0.0069", \
                            "0.0070, 0.0069, 0.0068");
                }
                fall_power ("energy_mux2i_1") {
                    values ("0.0094, 0.0093, 0.0092", \
                            "0.0093, 0.0092, 0.0091", \
                            "0.0092, 0.0091, 0.0090");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_ebufn_2") {
                    values ("0.0087, 0.0089, 0.0091", \
                            "0.0088, 0.0089, 0.0090", \
                            "0.0088, 0.0089, 0.0092");
                }
                fall_power ("energy_ebufn_2") {
                    values ("0.0129, 0.0133, 0.0134", \
                            "0.0130, 0.0133, 0.0134", \
                            "0.0131, 0.0134, 0.0135");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "A";
                rise_power ("energy_ebufn_2") {
                    values ("0.011, 0.012, 0.013", \
                            "0.011, 0.012, 0.013", \
                            "0.011, 0.012, 0.013");
                }
                fall_power ("energy_ebufn_2") {
                    values ("0.004, 0.004, 0.004", \
                            "0.004, 0.004, 0.004", \
                            "0.004, 0.004, 0.004");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "!A";
                rise_power ("energy_ebufn_2") {
                    values ("0.003, 0.003, 0.003", \
                            "0.003, 0.003, 0.003", \
                            "0.003, 0.003, 0.003");
                }
                fall_power ("energy_ebufn_2") {
                    values ("0.010, 0.011, 0.012", \
                            "0.010, 0.011, 0.012", \
                            "0.010, 0.011, 0.012");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_buf_8") {
                    values ("0.0315, 0.0324, 0.0330", \
                            "0.0314, 0.0325, 0.0329", \
                            "0.0313, 0.0326, 0.0329");
                }
                fall_power ("energy_buf_8") {
                    values ("0.0502, 0.0517, 0.0528", \
                            "0.0504, 0.0519, 0.0529", \
                            "0.0506, 0.0521, 0.0530");
                }
            }
        }
    }
}
