/* Test input: two cells with made-up pin capacitances, not a characterised library. */
library (two_cells) {
  capacitive_load_unit (1,ff);
  cell (x_inv) {
    pin (A) {
      direction : input;
      rise_capacitance : 2.6;
      fall_capacitance : 2.4;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (x_nand2) {
    pin (A) {
      direction : input;
      rise_capacitance : 3.1;
      fall_capacitance : 2.9;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 3.3;
      fall_capacitance : 2.7;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
