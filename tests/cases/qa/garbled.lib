/* written here as a test case: a Liberty file cut short inside a cell */
library (cases) {
  cell (buffer) {
    pin (A) { direction : input;
