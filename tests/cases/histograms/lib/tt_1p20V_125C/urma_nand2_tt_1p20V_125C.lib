/* Test input: made-up tables, not a characterised library. */
library (urma_nand2_tt_1p20V_125C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (n2_b_1) {
    pin (A) { direction : input; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (scalar) { index_1 ("0.1"); index_2 ("0.001"); values ("0.1"); }
      }
    }
  }
}
