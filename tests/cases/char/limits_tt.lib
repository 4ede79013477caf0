/* a library at tt for the load search's figures, written for tests/char.test */
library (limits_tt) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (mfab_inv_1) {
    pin (Y) {
      direction : output;
      max_capacitance : 0.0885918;
    }
  }
  cell (mfab_tap) {
  }
}
