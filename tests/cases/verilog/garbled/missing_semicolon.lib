/* the direction of pin A lacks its semicolon */
library (missing_semicolon) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (broken_1) {
    pin (A) {
      direction : input
      capacitance : 0.002;
    }
  }
}
