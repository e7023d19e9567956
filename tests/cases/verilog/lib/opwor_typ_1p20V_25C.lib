/* Hand-written typical library: 2x2 tables chosen so every delay can be checked by hand */
library (opwor_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.01, 0.05");
  }
  cell (opwor_tap_1) {
    area : 101.6064;
    pin (PCLK) { direction : input; capacitance : 0.0011; }
    pin (CK) { direction : input; capacitance : 0.0009; }
    pin (RD) { direction : input; capacitance : 0.0009; }
    pin (HCLR_N) { direction : input; capacitance : 0.0009; }
    pin (RST_N) { direction : input; capacitance : 0.0009; }
    pin (EN_N) { direction : input; capacitance : 0.0009; }
  }
  cell (opwor_domino_or8_1) {
    area : 101.6064;
    pin (A0) { direction : input; capacitance : 0.0021; }
    pin (A1) { direction : input; capacitance : 0.0021; }
    pin (A2) { direction : input; capacitance : 0.0021; }
    pin (A3) { direction : input; capacitance : 0.0021; }
    pin (A4) { direction : input; capacitance : 0.0021; }
    pin (A5) { direction : input; capacitance : 0.0021; }
    pin (A6) { direction : input; capacitance : 0.0021; }
    pin (A7) { direction : input; capacitance : 0.0021; }
    pin (Y) {
      direction : output;
      function : "((A0|A1|A2|A3|A4|A5|A6|A7)&PCLK)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.10, 0.30", \
                  "0.40, 0.80");
        }
        rise_transition (delay_2x2) { values ("0.05, 0.15", "0.07, 0.20"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        /* the sizing point (0.1 ns, 0.02 pF) is a grid point of this table */
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.02, 0.08");
          values ("0.125, 0.250", "0.300, 0.500");
        }
        rise_transition (delay_2x2) { values ("0.05, 0.15", "0.07, 0.20"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        /* the sizing slew lies just above this index range */
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.09");
          index_2 ("0.005, 0.05");
          values ("0.05, 0.11", "0.08, 0.17");
        }
        rise_transition (delay_2x2) { values ("0.05, 0.15", "0.07, 0.20"); }
      }
      timing () {
        related_pin : "PCLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.150, 0.150", "0.150, 0.150"); }
        rise_transition (delay_2x2) { values ("0.05, 0.15", "0.07, 0.20"); }
        cell_fall (delay_2x2) { values ("0.090, 0.090", "0.090, 0.090"); }
        fall_transition (delay_2x2) { values ("0.04, 0.12", "0.06, 0.16"); }
      }
    }
    pin (PCLK) { direction : input; capacitance : 0.0032; }
    pin (CK) { direction : input; capacitance : 0.0009; }
    pin (RD) { direction : input; capacitance : 0.0009; }
    pin (HCLR_N) { direction : input; capacitance : 0.0009; }
    pin (RST_N) { direction : input; capacitance : 0.0009; }
    pin (EN_N) { direction : input; capacitance : 0.0009; }
  }
}
