/* written here as a test case: a library with no combinational cell, only an antenna and a flop */
library (no_logic) {
  cell (case_antenna) {
    pin (A) {
      direction : input;
    }
  }
  cell (case_flop) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
