/* Test input: kit-like cells with made-up tables, not a characterised library. */
library (kit_like) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_x_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.2", "0.48, 0.6");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.21", "0.49, 0.61");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.22", "0.5, 0.62");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.23", "0.51, 0.63");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.08, 0.25", "0.4, 0.56");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.09, 0.26", "0.41, 0.57");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.27", "0.42, 0.58");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.28", "0.43, 0.59");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.08, 0.25", "0.4, 0.56");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.09, 0.26", "0.41, 0.57");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.27", "0.42, 0.58");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.28", "0.43, 0.59");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A)";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.16, 0.32", "0.5, 0.64");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.17, 0.33", "0.51, 0.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.18, 0.34", "0.52, 0.66");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.19, 0.35", "0.53, 0.67");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.16, 0.32", "0.5, 0.64");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.17, 0.33", "0.51, 0.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.18, 0.34", "0.52, 0.66");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.19, 0.35", "0.53, 0.67");
        }
      }
    }
  }
  cell (sg13g2_y_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.04, 0.15", "0.25, 0.3");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.05, 0.16", "0.26, 0.31");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.06, 0.17", "0.27, 0.32");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.07, 0.18", "0.28, 0.33");
        }
      }
    }
  }
  cell (sg13g2_z_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.2", "0.48, 0.6");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.21", "0.49, 0.61");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.22", "0.5, 0.62");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.23", "0.51, 0.63");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.08, 0.25", "0.4, 0.56");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.09, 0.26", "0.41, 0.57");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.27", "0.42, 0.58");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.28", "0.43, 0.59");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.2", "0.48, 0.6");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.21", "0.49, 0.61");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.27", "0.42, 0.58");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.28", "0.43, 0.59");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A)";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.16, 0.32", "0.5, 0.64");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.17, 0.33", "0.51, 0.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.18, 0.34", "0.52, 0.66");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.19, 0.35", "0.53, 0.67");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.16, 0.32", "0.5, 0.64");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.17, 0.33", "0.51, 0.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.18, 0.34", "0.52, 0.66");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.19, 0.35", "0.53, 0.67");
        }
      }
    }
  }
  cell (sg13g2_w_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.2", "0.48, 0.6");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.21", "0.49, 0.61");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.22", "0.5, 0.62");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.23", "0.51, 0.63");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.08, 0.25", "0.4, 0.56");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.09, 0.26", "0.41, 0.57");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.27", "0.42, 0.58");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.28", "0.43, 0.59");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.09, 0.26", "0.45, 0.58");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.27", "0.46, 0.59");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.28", "0.47, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.29", "0.48, 0.61");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A)";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.16, 0.32", "0.5, 0.64");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.17, 0.33", "0.51, 0.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.18, 0.34", "0.52, 0.66");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.19, 0.35", "0.53, 0.67");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.16, 0.32", "0.5, 0.64");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.17, 0.33", "0.51, 0.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.18, 0.34", "0.52, 0.66");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.19, 0.35", "0.53, 0.67");
        }
      }
    }
  }
}
