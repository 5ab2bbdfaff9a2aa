/* Hand-written test library for the downstream checks. Every value is made up. */
library (downstream_test) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  library_features (report_delay_calculation);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  nom_process : 1.0;
  nom_temperature : 27.0;
  nom_voltage : 1.2;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.003;
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  default_max_transition : 0.4;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);

  operating_conditions (tt_1p20V_27C) {
    process : 1.0;
    temperature : 27.0;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_27C;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.04");
  }

  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.04");
  }

  cell (tl_buf_1) {
    area : 5.44;
    cell_leakage_power : 0.21;
    leakage_power () {
      value : 0.1260;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.1575;
      when : "A";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 0.08;
      function : "A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ( \
            "0.0011, 0.0014", \
            "0.0018, 0.0021" );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0009, 0.0012", \
            "0.0016, 0.0019" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0633, 0.2622", \
            "0.1431, 0.3431" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0530, 0.2051", \
            "0.1176, 0.2708" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0612, 0.3849", \
            "0.2702, 0.5950" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0539, 0.2957", \
            "0.2363, 0.4792" );
        }
      }
    }
  }

  cell (tl_inv_1) {
    area : 3.63;
    cell_leakage_power : 0.17;
    leakage_power () {
      value : 0.1020;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.1275;
      when : "A";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.0032;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 0.08;
      function : "!A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ( \
            "0.0011, 0.0014", \
            "0.0018, 0.0021" );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0009, 0.0012", \
            "0.0016, 0.0019" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0373, 0.2362", \
            "0.1171, 0.3171" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0283, 0.1804", \
            "0.0929, 0.2461" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0389, 0.3626", \
            "0.2479, 0.5727" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0340, 0.2758", \
            "0.2164, 0.4593" );
        }
      }
    }
  }

  cell (tl_nand2_1) {
    area : 5.44;
    cell_leakage_power : 0.26;
    leakage_power () {
      value : 0.1560;
      when : "!A&!B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.1950;
      when : "!A&B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.2340;
      when : "A&!B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.2730;
      when : "A&B";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0030;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.0033;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0032;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 0.08;
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ( \
            "0.0011, 0.0014", \
            "0.0018, 0.0021" );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0009, 0.0012", \
            "0.0016, 0.0019" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ( \
            "0.0011, 0.0015", \
            "0.0018, 0.0021" );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0009, 0.0012", \
            "0.0016, 0.0019" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_2x2) {
          values ( \
            "0.0450, 0.2439", \
            "0.1248, 0.3248" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0381, 0.1902", \
            "0.1027, 0.2559" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0445, 0.3682", \
            "0.2535, 0.5783" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0389, 0.2807", \
            "0.2213, 0.4642" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0443, 0.2432", \
            "0.1241, 0.3241" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0374, 0.1895", \
            "0.1020, 0.2552" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0473, 0.3710", \
            "0.2563, 0.5811" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0382, 0.2800", \
            "0.2206, 0.4635" );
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
            "0.0472, 0.2461", \
            "0.1270, 0.3270" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0397, 0.1918", \
            "0.1043, 0.2575" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0493, 0.3730", \
            "0.2583, 0.5831" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0434, 0.2852", \
            "0.2258, 0.4687" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0465, 0.2454", \
            "0.1263, 0.3263" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0390, 0.1911", \
            "0.1036, 0.2568" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0486, 0.3723", \
            "0.2576, 0.5824" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0427, 0.2845", \
            "0.2251, 0.4680" );
        }
      }
    }
  }

  cell (tl_a21oi_1) {
    area : 7.26;
    cell_leakage_power : 0.34;
    leakage_power () {
      value : 0.2040;
      when : "!A1&!A2&!B1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.2550;
      when : "!A1&!A2&B1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.3060;
      when : "!A1&A2&!B1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.3570;
      when : "!A1&A2&B1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.4080;
      when : "A1&!A2&!B1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.4590;
      when : "A1&!A2&B1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.5100;
      when : "A1&A2&!B1";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.5610;
      when : "A1&A2&B1";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A1) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (A2) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.0032;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0031;
    }
    pin (B1) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.0029;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 0.08;
      function : "!((A1&A2)|B1)";
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ( \
            "0.0011, 0.0015", \
            "0.0018, 0.0021" );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0009, 0.0012", \
            "0.0016, 0.0019" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ( \
            "0.0011, 0.0015", \
            "0.0018, 0.0021" );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0009, 0.0012", \
            "0.0016, 0.0019" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ( \
            "0.0011, 0.0015", \
            "0.0018, 0.0021" );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.0009, 0.0012", \
            "0.0016, 0.0019" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2 & ~B1";
        cell_rise (delay_2x2) {
          values ( \
            "0.0553, 0.2542", \
            "0.1351, 0.3351" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0433, 0.1954", \
            "0.1079, 0.2611" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0524, 0.3761", \
            "0.2614, 0.5862" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0460, 0.2878", \
            "0.2284, 0.4713" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0546, 0.2535", \
            "0.1344, 0.3344" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0461, 0.1982", \
            "0.1107, 0.2639" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0517, 0.3754", \
            "0.2607, 0.5855" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0453, 0.2871", \
            "0.2277, 0.4706" );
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
            "0.0575, 0.2564", \
            "0.1373, 0.3373" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0484, 0.2005", \
            "0.1130, 0.2662" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0572, 0.3809", \
            "0.2662, 0.5910" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0470, 0.2888", \
            "0.2294, 0.4723" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0568, 0.2557", \
            "0.1366, 0.3366" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0477, 0.1998", \
            "0.1123, 0.2655" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0565, 0.3802", \
            "0.2655, 0.5903" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0498, 0.2916", \
            "0.2322, 0.4751" );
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
            "0.0417, 0.2406", \
            "0.1215, 0.3215" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0350, 0.1871", \
            "0.0996, 0.2528" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0450, 0.3687", \
            "0.2540, 0.5788" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0395, 0.2813", \
            "0.2219, 0.4648" );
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
            "0.0469, 0.2458", \
            "0.1267, 0.3267" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0363, 0.1884", \
            "0.1009, 0.2541" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0461, 0.3698", \
            "0.2551, 0.5799" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0404, 0.2822", \
            "0.2228, 0.4657" );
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
            "0.0474, 0.2463", \
            "0.1272, 0.3272" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0401, 0.1922", \
            "0.1047, 0.2579" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0463, 0.3700", \
            "0.2553, 0.5801" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0405, 0.2823", \
            "0.2229, 0.4658" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.0467, 0.2456", \
            "0.1265, 0.3265" );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.0394, 0.1915", \
            "0.1040, 0.2572" );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.0491, 0.3728", \
            "0.2581, 0.5829" );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.0398, 0.2816", \
            "0.2222, 0.4651" );
        }
      }
    }
  }

}
