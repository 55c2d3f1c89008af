library (crow8_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (crow8_or2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A + B";
    }
  }
}
