library (garbled) {
  cell (mfab_inv_1) {
    pin (A) {
      direction : input;
