/* Hand-written flip-flop with a clear, for the specify timing checks */
library (opwor_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.2");
    index_2 ("0.05, 0.2");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.2");
  }
  cell (seq_dff_1) {
    area : 101.6064;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CK";
      clear : "!RST_N";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0018;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        when : "RST_N";
        sdf_cond : "RST_N == 1'b1";
        rise_constraint (constraint_2x2) { values ("0.040, 0.055", "0.060, 0.081"); }
        fall_constraint (constraint_2x2) { values ("0.050, 0.072", "0.066, 0.094"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.030, -0.020", "-0.025, -0.012"); }
        fall_constraint (constraint_2x2) { values ("-0.040, -0.031", "-0.036, -0.022"); }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0024;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) { values ("0.110, 0.135"); }
        fall_constraint (width_2) { values ("0.095, 0.120"); }
      }
    }
    pin (RST_N) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { values ("0.070, 0.085", "0.090, 0.104"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) { values ("0.020, 0.031", "0.025, 0.038"); }
      }
      timing () {
        related_pin : "RST_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.150"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.20, 0.28", "0.24, 0.32"); }
        cell_fall (delay_2x2) { values ("0.18, 0.22", "0.21, 0.25"); }
      }
      timing () {
        related_pin : "RST_N";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_2x2) { values ("0.12, 0.16", "0.15, 0.19"); }
      }
    }
  }
}
