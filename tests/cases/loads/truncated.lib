/* Test input: two cells with made-up pin capacitances, not a characterised library. */
library (two_cells) {
  capacitive_load_unit (1,pf);
  cell (x_inv) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0026;
      rise_capacitance_range (0.00234, 0.00286);
      fall_capacitance : 0.0024;
      fall_capacitance_range (0.00216, 0.00264);
    }
    pin (Y) {
      direction :
