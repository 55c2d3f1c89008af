library (crow8_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (crow8_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.021, 0.0222, 0.0231, 0.0268, 0.0352", \
                  "0.0214, 0.0226, 0.0233, 0.0271, 0.0356", \
                  "0.0219, 0.0229, 0.0236, 0.0275, 0.0361", \
                  "0.0228, 0.0237, 0.0245, 0.0284, 0.0372", \
                  "0.0247, 0.0256, 0.0264, 0.0303, 0.0391");
        }
        cell_fall (delay_template) {
          values ("0.011, 0.02, 0.03, 0.05, 0.1", \
                  "0.012, 0.021, 0.031, 0.051, 0.101", \
                  "0.013, 0.022, 0.044, 0.052, 0.102", \
                  "0.014, 0.023, 0.033, 0.053, 0.103", \
                  "0.015, 0.024, 0.034, 0.054, 0.104");
        }
      }
    }
  }
  cell (crow8_inv_2) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.021, 0.0222, 0.0231, 0.0248, 0.0262", \
                  "0.0214, 0.0226, 0.0233, 0.0251, 0.0266", \
                  "0.0219, 0.0229, 0.0236, 0.0255, 0.0271", \
                  "0.0228, 0.0237, 0.0245, 0.0264, 0.0282", \
                  "0.0247, 0.0256, 0.0264, 0.0273, 0.0289");
        }
        cell_fall (delay_template) {
          values ("0.011, 0.02, 0.03, 0.05, 0.1", \
                  "0.012, 0.021, 0.031, 0.051, 0.101", \
                  "0.013, 0.022, 0.044, 0.052, 0.102", \
                  "0.014, 0.023, 0.033, 0.053, 0.103", \
                  "0.015, 0.024, 0.034, 0.054, 0.104");
        }
      }
    }
  }
}
