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
        cell_fal