/* Test input: made-up tables, not a characterised library. */
library (urma_complex_tt_1p20V_27C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_x_1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
    }
  }
  cell (sg13g2_y_1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
    }
  }
}
