/* the inverter of net_transition.lib with its power template on input_transition_time */
library (transition_time) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (mfab_inv_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay) {
          values ("0.02, 0.05", "0.03, 0.06");
        }
        rise_transition (delay) {
          values ("0.02, 0.05", "0.03, 0.06");
        }
        cell_fall (delay) {
          values ("0.02, 0.05", "0.03, 0.06");
        }
        fall_transition (delay) {
          values ("0.02, 0.05", "0.03, 0.06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
        fall_power (energy) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
  }
}
