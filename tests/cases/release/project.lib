/* Test input: our complex cells with made-up tables, not a characterised library. */
library (urma_complex_test) {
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
          values ("0.12, 0.28", "0.52, 0.66");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.29", "0.53, 0.67");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.14, 0.3", "0.54, 0.68");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.15, 0.31", "0.55, 0.69");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.3", "0.5, 0.7");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.31", "0.51, 0.71");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.32", "0.52, 0.72");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.33", "0.53, 0.73");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.3", "0.52, 0.7");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.31", "0.53, 0.71");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.14, 0.32", "0.54, 0.72");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.15, 0.33", "0.55, 0.73");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.39", "0.61, 0.79");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.4", "0.62, 0.8");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.41", "0.63, 0.81");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.24, 0.42", "0.64, 0.82");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.2, 0.4", "0.6, 0.8");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.41", "0.61, 0.81");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.42", "0.62, 0.82");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.43", "0.63, 0.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.4", "0.61, 0.8");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.41", "0.62, 0.81");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.42", "0.63, 0.82");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.24, 0.43", "0.64, 0.83");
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
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.05, 0.15", "0.25, 0.35");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.06, 0.16", "0.26, 0.36");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.07, 0.17", "0.27, 0.37");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.08, 0.18", "0.28, 0.38");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.05, 0.15", "0.25, 0.35");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.06, 0.16", "0.26, 0.36");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.07, 0.17", "0.27, 0.37");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.08, 0.18", "0.28, 0.38");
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
          values ("0.12, 0.28", "0.52, 0.66");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.29", "0.53, 0.67");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.14, 0.3", "0.54, 0.68");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.15, 0.31", "0.55, 0.69");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.3", "0.5, 0.7");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.31", "0.51, 0.71");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.32", "0.52, 0.72");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.33", "0.53, 0.73");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.3", "0.52, 0.7");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.31", "0.53, 0.71");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.14, 0.32", "0.54, 0.72");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.15, 0.33", "0.55, 0.73");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.39", "0.61, 0.79");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.4", "0.62, 0.8");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.41", "0.63, 0.81");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.24, 0.42", "0.64, 0.82");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.2, 0.4", "0.6, 0.8");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.41", "0.61, 0.81");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.42", "0.62, 0.82");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.43", "0.63, 0.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.4", "0.61, 0.8");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.41", "0.62, 0.81");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.42", "0.63, 0.82");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.24, 0.43", "0.64, 0.83");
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
          values ("0.12, 0.28", "0.52, 0.66");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.29", "0.53, 0.67");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.14, 0.3", "0.54, 0.68");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.15, 0.31", "0.55, 0.69");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.1, 0.3", "0.5, 0.7");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.11, 0.31", "0.51, 0.71");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.32", "0.52, 0.72");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.33", "0.53, 0.73");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.12, 0.3", "0.52, 0.7");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.13, 0.31", "0.53, 0.71");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.14, 0.32", "0.54, 0.72");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.15, 0.33", "0.55, 0.73");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.2, 0.39", "0.61, 0.79");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.4", "0.62, 0.8");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.41", "0.63, 0.81");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.42", "0.64, 0.82");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.2, 0.4", "0.6, 0.8");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.41", "0.61, 0.81");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.42", "0.62, 0.82");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.43", "0.63, 0.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.2, 0.4", "0.61, 0.8");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.21, 0.41", "0.62, 0.81");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.22, 0.42", "0.63, 0.82");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1"); index_2 ("0.001, 0.1");
          values ("0.23, 0.43", "0.64, 0.83");
        }
      }
    }
  }
}
