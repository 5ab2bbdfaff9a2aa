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
      direction : output;
      function : "!A";
    }
  }
  cell (x_nand2) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.00279, 0.00341);
      fall_capacitance : 0.0029;
      fall_capacitance_range (0.00261, 0.00319);
    }
    pin (B) {
      direction : input;
      rise_capacitance : x0.0033;
      rise_capacitance_range (0.00297, 0.00363);
      fall_capacitance : 0.0027;
      fall_capacitance_range (0.00243, 0.00297);
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
