library (mfab_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 0.6");
    index_2 ("0.03, 0.3, 0.9");
  }
  cell (mfab_inv_1) {
    area : 4.8384;
    pin (A) {
      direction : input;
    }
  }
  cell (mfab_mmff_1) {
    area : 45.1584;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!MA";
        rise_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, -0.111, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, -0.112, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!MA";
        rise_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, 0.121, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, 0.122", \
              "0.9, 0.9, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        when : "!MB";
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.25, 0.65");
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, -0.211, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, -0.212, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        when : "!MB";
        rise_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, 0.221, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, 0.222, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
}
