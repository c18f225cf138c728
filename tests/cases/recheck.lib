/* A small library for the constraint recheck's readings */
library (recheck) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (FLOP_X1) {
    area : 10;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.02, 0.2");
          values ("0.01, 0.03", "0.05, 0.07");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_2) {
          index_1 ("0.02, 0.2");
          values ("0.2, 0.3");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.035;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "D";
        rise_transition (delay_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.035");
          values ("0.09, 0.19", "0.11, 0.21");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (delay_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.035");
          values ("0.05, 0.15", "0.07, 0.17");
        }
      }
    }
  }
}
