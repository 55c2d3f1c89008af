/* written here as a test case: the cells of filter.lib in reverse order, the flop last */
library (filter_reversed) {
  cell (case_clock_gate) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (GCLK) {
      direction : output;
    }
  }
  cell (case_gate) {
    statetable ("CLK GATE", "held") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin (CLK) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (GCLK) {
      direction : output;
      function : "CLK&held";
    }
  }
  cell (case_nand) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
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
