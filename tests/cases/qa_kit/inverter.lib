/* written here as a test case: one inverter for the small kits differ and missing */
library (inverter) {
  cell (case_inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
