/* Test input: two cells with made-up pin capacitances, not a characterised library. */
library (two_cells) {
  capacitive_load_unit (1,ff);
  cell (x_inv) {
    pin (A) {
      direction : input;
      rise_capacitance : 2.6;
      rise_capacitance_range (2.34, 2.86);
      fall_capacitance : 2.4;
      fall_capacitance_range (2.16, 2.64);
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
      rise_capacitance_range (2.79, 3.41);
      fall_capacitance : 2.9;
      fall_capacitance_range (2.61, 3.19);
    }
    pin (B) {
      direction : input;
      rise_capacitance : 3.3;
      rise_capacitance_range (2.97, 3.63);
      fall_capacitance : 2.7;
      fall_capacitance_range (2.43, 2.97);
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
