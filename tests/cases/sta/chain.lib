library (buffer_chain_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;

  cell (buffer) {
    area : 4;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("0.03");
        }
        cell_fall (scalar) {
          values ("0.03");
        }
        rise_transition (scalar) {
          values ("0.01");
        }
        fall_transition (scalar) {
          values ("0.01");
        }
      }
    }
  }
}
