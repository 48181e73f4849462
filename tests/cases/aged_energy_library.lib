/* ----------------------------------------------------------------------------
   aged_energy_library.lib : ebufn_2 with invented energy and delay tables
   ---------------------------------------------------------------------------- */
library ("aged_energy_cases") {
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
    lu_table_template ("delay_ebufn_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.005, 0.0649, 1.6");
        index_2 ("0.0025, 0.015, 0.14");
    }
    power_lut_template ("energy_ebufn_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.005, 0.0649, 1.6");
        index_2 ("0.0025, 0.015, 0.14");
    }
    power_lut_template ("energy_in_ebufn_2") {
        variable_1 : "input_transition_time";
        index_1 ("0.005, 0.0649, 1.6");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("A") {
            direction : "input";
            internal_power () {
                when : "TE_B";
                rise_power ("energy_in_ebufn_2") {
                    index_1 ("0.005, 0.0649, 1.6");
                    values ("0.0029, 0.0025, 0.0037");
                }
                fall_power ("energy_in_ebufn_2") {
                    index_1 ("0.005, 0.0649, 1.6");
                    values ("0.0077, 0.0073, 0.0087");
                }
            }
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "TE_B";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_ebufn_2") {
                    index_1 ("0.005, 0.0649, 1.6");
                    index_2 ("0.0025, 0.015, 0.14");
                    values ("0.0089, 0.0102, 0.0108", \
                            "0.0084, 0.0096, 0.0104", \
                            "0.0092, 0.0095, 0.0107");
                }
                fall_power ("energy_ebufn_2") {
                    index_1 ("0.005, 0.0649, 1.6");
                    index_2 ("0.0025, 0.015, 0.14");
                    values ("0.0131, 0.0151, 0.0149", \
                            "0.0127, 0.0139, 0.0145", \
                            "0.0136, 0.0139, 0.0152");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "!A";
                rise_power ("energy_ebufn_2") {
                    index_1 ("0.005, 0.0649, 1.6");
                    index_2 ("0.0025, 0.015, 0.14");
                    values ("-0.0061, -0.0063, -0.0065", \
                            "-0.0067, -0.0070, -0.0072", \
                            "-0.0057, -0.0059, -0.0060");
                }
                fall_power ("energy_ebufn_2") {
                    index_1 ("0.005, 0.0649, 1.6");
                    index_2 ("0.0025, 0.015, 0.14");
                    values ("0.0211, 0.0211, 0.0211", \
                            "0.0208, 0.0208, 0.0208", \
                            "0.0224, 0.0224, 0.0224");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_ebufn_2") {
                    values ("0.076, 0.18, 1.16", \
                            "0.097, 0.20, 1.18", \
                            "0.21, 0.31, 1.29");
                }
                rise_transition ("delay_ebufn_2") {
                    values ("0.046, 0.18, 1.52", \
                            "0.046, 0.18, 1.52", \
                            "0.07, 0.19, 1.52");
                }
                cell_fall ("delay_ebufn_2") {
                    values ("0.092, 0.13, 0.47", \
                            "0.12, 0.16, 0.50", \
                            "0.52, 0.59, 0.94");
                }
                fall_transition ("delay_ebufn_2") {
                    values ("0.024, 0.066, 0.51", \
                            "0.024, 0.066, 0.51", \
                            "0.059, 0.097, 0.51");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_ebufn_2") {
                    values ("0.08, 0.19, 1.17", \
                            "0.10, 0.21, 1.19", \
                            "0.22, 0.32, 1.30");
                }
            }
        }
    }
}
