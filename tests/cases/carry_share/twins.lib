library (test) {
  cell (crow8_fa15_1) {
    pin (B) { direction : input ; capacitance : 0.007 ; rise_capacitance : 0.007 ; fall_capacitance : 0.007 ; }
    pin (CI) { direction : input ; capacitance : 0.007 ; rise_capacitance : 0.007 ; fall_capacitance : 0.007 ; }
  }
}
