library (latch_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (constraint_3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (case_latch) {
    latch (IQ, IQN) {
      enable : "G & D";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.12, 0.12, 0.12", "0.12, 0.12, 0.12", "0.12, 0.12, 0.12");
        }
        fall_constraint (constraint_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.12, 0.12, 0.12", "0.12, 0.12, 0.12", "0.12, 0.12, 0.12");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (constraint_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("-0.08, -0.08, -0.08", "-0.08, -0.08, -0.08", "-0.08, -0.08, -0.08");
        }
        fall_constraint (constraint_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("-0.08, -0.08, -0.08", "-0.08, -0.08, -0.08", "-0.08, -0.08, -0.08");
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.09");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
        }
        rise_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        cell_fall (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.19, 0.19, 0.19", "0.19, 0.19, 0.19", "0.19, 0.19, 0.19");
        }
        fall_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.23, 0.23, 0.23", "0.23, 0.23, 0.23", "0.23, 0.23, 0.23");
        }
        rise_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        cell_fall (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.21, 0.21, 0.21", "0.21, 0.21, 0.21", "0.21, 0.21, 0.21");
        }
        fall_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.15, 0.15, 0.15", "0.15, 0.15, 0.15", "0.15, 0.15, 0.15");
        }
        rise_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        cell_fall (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.16, 0.16, 0.16", "0.16, 0.16, 0.16", "0.16, 0.16, 0.16");
        }
        fall_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.17, 0.17, 0.17", "0.17, 0.17, 0.17", "0.17, 0.17, 0.17");
        }
        rise_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        cell_fall (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.18, 0.18, 0.18", "0.18, 0.18, 0.18", "0.18, 0.18, 0.18");
        }
        fall_transition (delay_3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
    }
  }
}
