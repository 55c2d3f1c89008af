library (test) {
  cell (crow8_inv_1) {
    pin (A) { direction : input ; capacitance : 0.002900 ; rise_capacitance : 0.002900 ; fall_capacitance : 0.002800 ; }
  }
  cell (crow8_fa15_1) {
    pin (A) { direction : input ; capacitance : 0.025000 ; rise_capacitance : 0.016000 ; fall_capacitance : 0.025000 ; }
    pin (CI) {
      direction : input ;
      capacitance : 0.014390 ;
      rise_capacitance : 0.014390 ;
      fall_capacitance : 0.007470 ;
    }
  }
}
