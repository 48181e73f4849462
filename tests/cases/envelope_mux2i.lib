/* ----------------------------------------------------------------------------
   envelope_mux2i.lib : mux2i_1 with S to Y keyed by when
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
    cell ("sky130_fd_sc_hd__mux2i_1") {
        leakage_power () {
            value : 0.01;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 0.02;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A0&!S)|(A1&S)))";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("delay_small") {
                    values ("0.02, 0.04, 0.20", "0.03, 0.06, 0.25", "0.05, 0.10, 0.40");
                }
                cell_rise ("delay_small") {
                    values ("0.03, 0.06, 0.30", "0.04, 0.08, 0.35", "0.07, 0.14, 0.55");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                cell_fall ("delay_small") {
                    values ("0.04, 0.06, 0.22", "0.05, 0.08, 0.27", "0.08, 0.12, 0.42");
                }
                fall_transition ("delay_small") {
                    values ("0.01, 0.05, 0.30", "0.02, 0.06, 0.31", "0.08, 0.12, 0.40");
                }
                cell_rise ("delay_small") {
                    values ("0.05, 0.08, 0.32", "0.06, 0.10, 0.37", "0.09, 0.16, 0.57");
                }
                rise_transition ("delay_small") {
                    values ("0.02, 0.07, 0.45", "0.03, 0.08, 0.46", "0.09, 0.15, 0.60");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_fall ("delay_small") {
                    values ("0.07, 0.09, 0.25", "0.08, 0.11, 0.30", "0.11, 0.15, 0.45");
                }
                fall_transition ("delay_small") {
                    values ("0.01, 0.05, 0.30", "0.02, 0.06, 0.31", "0.08, 0.12, 0.40");
                }
                cell_rise ("delay_small") {
                    values ("0.08, 0.11, 0.35", "0.09, 0.13, 0.40", "0.12, 0.19, 0.60");
                }
                rise_transition ("delay_small") {
                    values ("0.02, 0.07, 0.45", "0.03, 0.08, 0.46", "0.09, 0.15, 0.60");
                }
            }
        }
    }
}
