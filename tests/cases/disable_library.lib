/* ----------------------------------------------------------------------------
   disable_library.lib : ebufn_2 disable tables from plain ngspice decks
   ---------------------------------------------------------------------------- */
/* The disable values were simulated in plain ngspice decks at tt, 25 C, 1.8 V,
   with Z held at 0.9 V and a 0.25 ps step. The enable values are made up. */
library ("tt_025C_1v80") {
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
        index_1 ("0.005, 0.00949, 0.018, 0.032, 0.033, 0.0649, 0.123, 0.234, 0.444, 0.843, 1.6");
        index_2 ("0.0025, 0.0366, 0.14");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_fall ("delay_ebufn_2") {
                    values ("0.06, 0.07, 0.08", \
                        "0.09, 0.1, 0.11", \
                        "0.12, 0.13, 0.14", \
                        "0.15, 0.16, 0.17", \
                        "0.18, 0.19, 0.2", \
                        "0.21, 0.22, 0.23", \
                        "0.24, 0.25, 0.26", \
                        "0.27, 0.28, 0.29", \
                        "0.3, 0.31, 0.32", \
                        "0.33, 0.34, 0.35", \
                        "0.36, 0.37, 0.38");
                }
                cell_rise ("delay_ebufn_2") {
                    values ("0.05, 0.06, 0.07", \
                        "0.07, 0.08, 0.09", \
                        "0.09, 0.1, 0.11", \
                        "0.11, 0.12, 0.13", \
                        "0.13, 0.14, 0.15", \
                        "0.15, 0.16, 0.17", \
                        "0.17, 0.18, 0.19", \
                        "0.19, 0.2, 0.21", \
                        "0.21, 0.22, 0.23", \
                        "0.23, 0.24, 0.25", \
                        "0.25, 0.26, 0.27");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_fall ("delay_ebufn_2") {
                    values ("0.03478543, 0.03478543, 0.03478543", \
                        "0.03447229, 0.03447229, 0.03447229", \
                        "0.03476897, 0.03476897, 0.03476897", \
                        "0.03554664, 0.03554664, 0.03554664", \
                        "0.03111586, 0.03111586, 0.03111586", \
                        "0.02702838, 0.02702838, 0.02702838", \
                        "0.01840649, 0.01840649, 0.01840649", \
                        "0.006529189, 0.006529189, 0.006529189", \
                        "-0.01291713, -0.01291713, -0.01291713", \
                        "-0.04907564, -0.04907564, -0.04907564", \
                        "-0.1175013, -0.1175013, -0.1175013");
                }
                cell_rise ("delay_ebufn_2") {
                    values ("0.02779251, 0.02779251, 0.02779251", \
                        "0.02939246, 0.02939246, 0.02939246", \
                        "0.03246672, 0.03246672, 0.03246672", \
                        "0.0375653, 0.0375653, 0.0375653", \
                        "0.03792965, 0.03792965, 0.03792965", \
                        "0.04752003, 0.04752003, 0.04752003", \
                        "0.05686234, 0.05686234, 0.05686234", \
                        "0.06627338, 0.06627338, 0.06627338", \
                        "0.07491253, 0.07491253, 0.07491253", \
                        "0.07506134, 0.07506134, 0.07506134", \
                        "0.0520322, 0.0520322, 0.0520322");
                }
            }
        }
    }
}
