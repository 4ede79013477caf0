library (two_flop_case) {
  revision : 1.0.0;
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

  cell (mode_flop) {
    area : 10;
    statetable ("CLK D MA MB", "IQ") {
      table : "R L L - : - : L, \
               R H L - : - : H, \
               R - H - : - : N, \
               F L - L : - : L, \
               F H - L : - : H, \
               F - - H : - : N, \
               L - - - : - : N, \
               H - - - : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.08");
        }
        fall_constraint (scalar) {
          values ("0.08");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!MA";
        rise_constraint (scalar) {
          values ("0.015");
        }
        fall_constraint (scalar) {
          values ("0.015");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        when : "!MB";
        rise_constraint (scalar) {
          values ("0.015");
        }
        fall_constraint (scalar) {
          values ("0.015");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!MA";
        rise_constraint (scalar) {
          values ("0.015");
        }
        fall_constraint (scalar) {
          values ("0.015");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        when : "!MB";
        rise_constraint (scalar) {
          values ("0.015");
        }
        fall_constraint (scalar) {
          values ("0.015");
        }
      }
    }
    pin (MA) {
      direction : input;
      capacitance : 0.001;
    }
    pin (MB) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Q) {
      direction : output;
      internal_node : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "!MA";
        cell_rise (scalar) {
          values ("0.045");
        }
        cell_fall (scalar) {
          values ("0.045");
        }
        rise_transition (scalar) {
          values ("0.01");
        }
        fall_transition (scalar) {
          values ("0.01");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        when : "!MB";
        cell_rise (scalar) {
          values ("0.045");
        }
        cell_fall (scalar) {
          values ("0.045");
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
