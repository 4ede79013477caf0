library (mfab_garbled_tt) {
  time_unit : "1ns";
  cell (mfab_inv_1) {
    area : 4.8384
    pin (A) {
      direction : input;
    }
  }
}
