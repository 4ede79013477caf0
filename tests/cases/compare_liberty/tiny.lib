/* a flip-flop and a filler for the Liberty comparison tests */
library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.02, 0.2");
  }
  cell (tiny_dff) {
    area : 10.5;
    cell_leakage_power : 80.0;
    leakage_power () {
      value : 60.0;
      when : "!D";
    }
    leakage_power () {
      value : 100.0;
      when : "D";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0020;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.02, 0.2");
          values ( \
            "0.120, 0.150", \
            "-0.300, 0.180" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0030;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values (0.250);
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.0800;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0500, 0.1000", \
            "0.2000, 0.4000" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0600, 0.1100", \
            "0.2100, 0.4100" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0200, 0.0800", \
            "0.0300, 0.0900" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0250, 0.0850", \
            "0.0350, 0.0950" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.5000, 0.5500", \
            "0.6000, 0.6500" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0, 0.3500", \
            "0.3800, 0.4200" \
          );
        }
      }
    }
  }
  cell (tiny_fill) {
    area : 1.0;
    cell_leakage_power : 0;
  }
}
