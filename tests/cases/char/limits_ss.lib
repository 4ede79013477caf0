/* a library at ss for the load search's figures, written for tests/char.test */
library (limits_ss) {
  nom_voltage : 1.08;
  nom_temperature : 125;
  cell (mfab_inv_1) {
    pin (Y) {
      direction : output;
      max_capacitance : 0.0885918;
    }
  }
  cell (mfab_tap) {
  }
}
