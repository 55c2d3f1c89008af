/* written here as a test case: the buffer's pins, and a cell whose output is marked as an input */
library (cases) {
  cell (buffer) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (port_as_input) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
    pin (Z) { direction : output; function : "A"; }
  }
  cell (buffer_extra) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
    pin (EN) { direction : input; }
  }
}
