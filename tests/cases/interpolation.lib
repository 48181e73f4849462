/* ----------------------------------------------------------------------------
 * interpolation.lib : one inverter arc for table lookup checks
 * ---------------------------------------------------------------------------- */

/* Written here for tests/test_table.py; probe_inv is not a kit cell. No
 * two corners of a table are equal, so a lookup on the wrong interval or
 * the wrong axis gives a different delay. */
library (interpolation) {
  delay_model             : table_lookup;
  time_unit               : "1ns";
  voltage_unit            : "1V";
  current_unit            : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit      : "1nW";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library      : 1.0;

  nom_process     : 1.0;
  nom_temperature : 25.0;
  nom_voltage     : 1.8;

  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }

  cell (probe_inv) {
    area : 1.0;

    pin (A) {
      direction   : input;
      capacitance : 0.002;
    }

    pin (Y) {
      direction : output;
      function  : "!A";

      timing () {
        related_pin  : "A";
        timing_sense : negative_unate;
        timing_type  : combinational;

        cell_rise (slew_by_load) {
          values ("1.0, 2.0,  7.0", \
                  "3.0, 5.0, 11.0", \
                  "4.0, 9.0, 20.0");
        }
        cell_fall (slew_by_load) {
          values ("2.0,  3.0,  8.0", \
                  "4.0,  6.0, 13.0", \
                  "5.0, 10.0, 22.0");
        }
        rise_transition (slew_by_load) {
          values ("0.5, 1.0,  4.0", \
                  "1.5, 2.5,  6.0", \
                  "2.0, 4.5, 10.0");
        }
        fall_transition (slew_by_load) {
          values ("0.6, 1.2,  4.4", \
                  "1.8, 3.0,  7.0", \
                  "2.4, 5.4, 12.0");
        }
      }
    }
  }
}
