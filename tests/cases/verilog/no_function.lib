library (crow8_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (crow8_tap) {
    area : 0.9408;
  }
  cell (crow8_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
  }
}
