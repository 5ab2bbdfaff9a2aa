/* Made-up test library for the timed-path check. No value comes from a simulation. */
library (path_test) {
  delay_model : table_lookup;
  library_features (report_delay_calculation);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  default_max_transition : 2;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  operating_conditions (tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_27C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 2");
    index_2 ("0.001, 0.1");
  }
  cell (tp_inv_1) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.031, 0.427", \
            "0.628, 1.024" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0234, 0.657", \
            "0.2224, 0.856" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0257, 0.3425", \
            "0.5232, 0.84" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0176, 0.4928", \
            "0.1768, 0.652" );
        }
      }
    }
  }
  cell (tp_buf_1) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.023, 0.221", \
            "0.222, 0.42" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0135, 0.3105", \
            "0.113, 0.41" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.023, 0.221", \
            "0.222, 0.42" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0135, 0.3105", \
            "0.113, 0.41" );
        }
      }
    }
  }
  cell (tp_nand2_1) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_2x2) {
          values ( \
            "0.0415, 0.586", \
            "0.6385, 1.183" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0318, 0.903", \
            "0.2308, 1.102" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0344, 0.47", \
            "0.5319, 0.9675" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0239, 0.6773", \
            "0.1831, 0.8365" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0415, 0.586", \
            "0.6385, 1.183" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0318, 0.903", \
            "0.2308, 1.102" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0344, 0.47", \
            "0.5319, 0.9675" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0239, 0.6773", \
            "0.1831, 0.8365" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_2x2) {
          values ( \
            "0.045, 0.639", \
            "0.642, 1.236" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0346, 0.985", \
            "0.2336, 1.184" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0373, 0.5125", \
            "0.5348, 1.01" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.026, 0.7388", \
            "0.1852, 0.898" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.045, 0.639", \
            "0.642, 1.236" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0346, 0.985", \
            "0.2336, 1.184" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0373, 0.5125", \
            "0.5348, 1.01" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.026, 0.7388", \
            "0.1852, 0.898" );
        }
      }
    }
  }
  cell (tp_a21oi_1) {
    area : 5.0;
    pin (A1) {
      direction : input;
      capacitance : 0.0032;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0032;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0033;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0033;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0034;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0034;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2 & ~B1";
        cell_rise (delay_2x2) {
          values ( \
            "0.0555, 0.798", \
            "0.6525, 1.395" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.043, 1.231", \
            "0.242, 1.43" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.046, 0.64", \
            "0.5435, 1.1375" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0323, 0.9233", \
            "0.1915, 1.0825" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0555, 0.798", \
            "0.6525, 1.395" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.043, 1.231", \
            "0.242, 1.43" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.046, 0.64", \
            "0.5435, 1.1375" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0323, 0.9233", \
            "0.1915, 1.0825" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1 & ~B1";
        cell_rise (delay_2x2) {
          values ( \
            "0.059, 0.851", \
            "0.656, 1.448" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0458, 1.313", \
            "0.2448, 1.512" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0489, 0.6825", \
            "0.5464, 1.18" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0344, 0.9848", \
            "0.1936, 1.144" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.059, 0.851", \
            "0.656, 1.448" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0458, 1.313", \
            "0.2448, 1.512" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0489, 0.6825", \
            "0.5464, 1.18" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0344, 0.9848", \
            "0.1936, 1.144" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!A2";
        sdf_cond : "~A1 & ~A2";
        cell_rise (delay_2x2) {
          values ( \
            "0.038, 0.533", \
            "0.635, 1.13" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.029, 0.821", \
            "0.228, 1.02" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0315, 0.4275", \
            "0.529, 0.925" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0218, 0.6158", \
            "0.181, 0.775" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "~A1 & A2";
        cell_rise (delay_2x2) {
          values ( \
            "0.0485, 0.692", \
            "0.6455, 1.289" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0374, 1.067", \
            "0.2364, 1.266" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0402, 0.555", \
            "0.5377, 1.0525" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0281, 0.8003", \
            "0.1873, 0.9595" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 & ~A2";
        cell_rise (delay_2x2) {
          values ( \
            "0.052, 0.745", \
            "0.649, 1.342" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0402, 1.149", \
            "0.2392, 1.348" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0431, 0.5975", \
            "0.5406, 1.095" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0302, 0.8618", \
            "0.1894, 1.021" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.052, 0.745", \
            "0.649, 1.342" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0402, 1.149", \
            "0.2392, 1.348" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0431, 0.5975", \
            "0.5406, 1.095" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0302, 0.8618", \
            "0.1894, 1.021" );
        }
      }
    }
  }
}
