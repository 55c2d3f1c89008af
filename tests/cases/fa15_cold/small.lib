/* a two-arc Liberty file written for the tests of benches/fa15_cold.tcl */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15");
    index_2 ("0.0005, 0.003, 0.01");
  }
  cell (crow8_fa15_1) {
    pin (S) {
      direction : output;
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "!A&!B";
        cell_rise (delay_template) {
          values ("1.7, 1.75, 1.9", \
                  "1.7937, 1.8, 1.95", \
                  "2.0, 2.1, 2.155");
        }
        cell_fall (delay_template) {
          values ("0.02, 0.1, 0.2", \
                  "0.03, 0.11, 0.21", \
                  "0.04, 0.12, 0.22");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : negative_unate;
        when : "!A&B";
        cell_fall (delay_template) {
          values ("0.5, 0.6, 0.7", \
                  "0.51, 0.61, 0.71", \
                  "0.52, 0.62, 0.72");
        }
      }
    }
  }
}
