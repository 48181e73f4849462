/* ----------------------------------------------------------------------------
   envelope_site_library.lib : one site cell of inv_4 on a small grid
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
    cell ("sky130_fd_sc_hd__inv_4__sbd_X0_gs") {
        leakage_power () {
            value : 0.0009;
            when : "!A";
        }
        leakage_power () {
            value : 17381.8;
            when : "A";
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
            capacitance : 0.0082;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("delay_small") {
                    values ("0.008, 0.016, 0.10", "0.02, 0.05, 0.15", "-0.06, 0.07, 0.37");
                }
                fall_transition ("delay_small") {
                    values ("0.003, 0.013, 0.12", "0.02, 0.03, 0.13", "0.10, 0.14, 0.40");
                }
                cell_rise ("delay_small") {
                    values ("0.013, 0.033, 0.22", "0.05, 0.09, 0.28", "0.20, 0.34, 0.87");
                }
                rise_transition ("delay_small") {
                    values ("0.008, 0.032, 0.29", "0.03, 0.05, 0.30", "0.11, 0.19, 0.55");
                }
            }
        }
    }
}
