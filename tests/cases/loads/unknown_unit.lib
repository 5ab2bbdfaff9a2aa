/* Test input: two cells with made-up pin capacitances, not a characterised library. */
library (two_cells) {
  capacitive_load_unit (1,nf);
  cell (x_inv) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (x_nand2) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0027;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
