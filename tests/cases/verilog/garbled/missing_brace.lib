/* pin A lacks its closing brace */
library (missing_brace) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (broken_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
}
