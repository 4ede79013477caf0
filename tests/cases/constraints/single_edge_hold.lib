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
    index_1 ("0.01, 0.02, 0.6");
    index_2 ("0.01, 0.02, 0.6");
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
              "0.9, -0.183125, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, -0.111875, 0.9", \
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
              "0.9, 0.3525, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, 0.28875, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        when : "!MB";
        rise_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, -0.323125, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, -0.2575, 0.9", \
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
              "0.9, 0.443125, 0.9", \
              "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
              "0.9, 0.9, 0.9", \
              "0.9, 0.393125, 0.9", \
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
