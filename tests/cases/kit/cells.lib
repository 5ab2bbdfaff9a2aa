/* Made-up cells for the kit reader tests. Table values are never read. */
library (urma_test_cells) {
  time_unit : "1ns";
  cell (t_aoi) {
    area : "not read";
    cell_leakage_power : "not read";
    pin (Y) {
      direction : "output";
      function : "!((A1 * A2) + B1)";
      timing () {
        related_pin : "A1";
        cell_rise (delay) {
          index_1 ("not, read");
          values ("not read { }", \
                  "still not read");
        }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : "not read";
    }
    pin ("A2", A1) {
      direction : "input";
    }
  }
  cell ("t_internal") {
    pin (Z) {
      direction : output;
      function : "A";
    }
    pin (A) {
      direction : input;
    }
    pin (IQ) {
      direction : internal;
    }
  }
  cell (t_two_outputs) {
    pin (Y) { direction : output; function : "!A"; }
    pin (Z) { direction : output; function : "A"; }
    pin (A) { direction : input; }
  }
  cell (t_no_output) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (t_no_function) {
    pin (Y) { direction : output; }
    pin (A) { direction : input; }
  }
  cell (t_inout) {
    pin (Y) { direction : output; function : "A"; }
    pin (A) { direction : inout; }
  }
  cell (t_no_direction) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { capacitance : 0.5; }
  }
  cell (t_extra_pin) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (t_extra_port) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
  cell (t_no_vss) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
  cell (t_liberty_only) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
  cell (t_params) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
  cell (t_bus) {
    bus (D) { bus_type : two; direction : input; }
    pin (Y) { direction : output; function : "!D[0]"; }
  }
}
