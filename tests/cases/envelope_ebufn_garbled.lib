/* ----------------------------------------------------------------------------
   envelope_ebufn_garbled.lib : ebufn_2 with a short disable row
   ---------------------------------------------------------------------------- */
library ("tt_025C_1v80_gr6p4_9y") {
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
    lu_table_template ("delay_small") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        leakage_power () {
            value : 0.0056;
            when : "!A&!TE_B";
        }
        leakage_power () {
            value : 0.0029;
            when : "!A&TE_B";
        }
        leakage_power () {
            value : 0.0031;
            when : "A&!TE_B";
        }
        leakage_power () {
            value : 0.0053;
            when : "A&TE_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_small") {
                    values ("0.09, 0.11, 0.47", "0.12, 0.14, 0.50", "0.30, 0.33, 0.70");
                }
                cell_rise ("delay_small") {
                    values ("0.08, 0.11, 1.16", "0.11, 0.14, 1.19", "0.30, 0.34, 1.40");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_fall ("delay_small") {
                    values ("0.06, 0.08, 0.44", "0.09, 0.11, 0.47", "0.25, 0.28, 0.65");
                }
                fall_transition ("delay_small") {
                    values ("0.02, 0.05, 0.51", "0.03, 0.06, 0.52", "0.08, 0.10, 0.56");
                }
                cell_rise ("delay_small") {
                    values ("0.05, 0.08, 1.13", "0.08, 0.11, 1.16", "0.26, 0.30, 1.36");
                }
                rise_transition ("delay_small") {
                    values ("0.05, 0.09, 1.52", "0.06, 0.10, 1.53", "0.12, 0.17, 1.60");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_fall ("delay_small") {
                    values ("0.035, 0.035, 0.035", "0.030, 0.030, 0.030", "-0.070, -0.070, -0.070");
                }
                fall_transition ("delay_small") {
                    values ("0.015, 0.015, 0.015", "0.030, 0.030");
                }
                cell_rise ("delay_small") {
                    values ("0.028, 0.028, 0.028", "0.045, 0.045, 0.045", "0.066, 0.066, 0.066");
                }
                rise_transition ("delay_small") {
                    values ("0.008, 0.008, 0.008", "0.012, 0.012, 0.012", "0.060, 0.060, 0.060");
                }
            }
        }
    }
}
